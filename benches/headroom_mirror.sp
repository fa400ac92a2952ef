cisquad mirror-leaf headroom with the centre frequency trimmed to 2.5 MHz, the tuning range's top
.param ftrim=2.5meg
.control
set figure = vds_margin_mirror_mv
set with_units = 0
.endc
.include benches/headroom_body.spice
