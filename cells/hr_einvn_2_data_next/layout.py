from blotra import build

# The study cell is the second layout of hr_einvn_2's generator, with the same devices.
einvn = build.generator("hr_einvn_2")
SITES = einvn.DATA_NEXT_SITES
DEVICES = einvn.DEVICES
draw = einvn.draw_data_next
