cisquad core and mirror headroom with the centre frequency trimmed to 2.0 MHz
.param ftrim=2meg
.control
set figure = vds_margin_mv
set with_units = 1
.endc
.include benches/headroom_body.spice
