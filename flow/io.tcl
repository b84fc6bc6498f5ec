# inputs and READY face the macro's digital edge, UG and CLAMP face clkgen and sdh_network
set_io_pin_constraint -pin_names {CLK PD READY} -region bottom:*
set_io_pin_constraint -pin_names {UG CLAMP} -region top:*
