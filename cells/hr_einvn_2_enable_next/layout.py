from blotra import build

# The study cell is the first layout of hr_einvn_2's generator, with the same devices.
einvn = build.generator("hr_einvn_2")
SITES = einvn.ENABLE_NEXT_SITES
DEVICES = einvn.DEVICES
draw = einvn.draw_enable_next
