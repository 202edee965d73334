// A bank of merge lanes that uses every logic cell of the row; taps and fillers are placed by the flow.
module hr_block (in, enable, out, high);
  input [3:0] in;
  input enable;
  output [3:0] out;
  output high;
  wire [3:0] direct, inverted, delayed, merged, disabled;

  hr_tie constants (.L_HI(high), .L_LO());

  // LANE 0
  hr_buf_4 lane0_direct (.A(in[0]), .X(direct[0]));
  hr_inv_2 lane0_delay_first (.A(in[0]), .Y(inverted[0]));
  hr_inv_2 lane0_delay_last (.A(inverted[0]), .Y(delayed[0]));
  hr_cel2_1 lane0_merge (.A(direct[0]), .B(delayed[0]), .X(merged[0]));
  hr_inv_2 lane0_enable (.A(high), .Y(disabled[0]));
  hr_einvn_2 lane0_output (.A(merged[0]), .TE_B(disabled[0]), .Z(out[0]));

  // LANE 1
  hr_buf_4 lane1_direct (.A(in[1]), .X(direct[1]));
  hr_inv_2 lane1_delay_first (.A(in[1]), .Y(inverted[1]));
  hr_inv_2 lane1_delay_last (.A(inverted[1]), .Y(delayed[1]));
  hr_cel2_1 lane1_merge (.A(direct[1]), .B(delayed[1]), .X(merged[1]));
  hr_inv_2 lane1_enable (.A(high), .Y(disabled[1]));
  hr_einvn_2 lane1_output (.A(merged[1]), .TE_B(disabled[1]), .Z(out[1]));

  // LANE 2
  hr_buf_4 lane2_direct (.A(in[2]), .X(direct[2]));
  hr_inv_2 lane2_delay_first (.A(in[2]), .Y(inverted[2]));
  hr_inv_2 lane2_delay_last (.A(inverted[2]), .Y(delayed[2]));
  hr_cel2k_1 lane2_merge (.A(direct[2]), .B(delayed[2]), .X(merged[2]));
  hr_inv_2 lane2_enable (.A(enable), .Y(disabled[2]));
  hr_einvn_2 lane2_output (.A(merged[2]), .TE_B(disabled[2]), .Z(out[2]));

  // LANE 3
  hr_buf_4 lane3_direct (.A(in[3]), .X(direct[3]));
  hr_inv_2 lane3_delay_first (.A(in[3]), .Y(inverted[3]));
  hr_inv_2 lane3_delay_last (.A(inverted[3]), .Y(delayed[3]));
  hr_cel2k_1 lane3_merge (.A(direct[3]), .B(delayed[3]), .X(merged[3]));
  hr_inv_2 lane3_enable (.A(enable), .Y(disabled[3]));
  hr_einvn_2 lane3_output (.A(merged[3]), .TE_B(disabled[3]), .Z(out[3]));
endmodule
