cisquad core and mirror headroom with the centre frequency trimmed to 2.5 MHz, the tuning range's top
.param ftrim=2.5meg
.control
set figure = vds_margin_top_mv
set with_units = 1
.endc
.include benches/headroom_body.spice
