* ss as signoff writes it, without the kit's models, which the stand-in cells do not use
.option seed=1
.temp 125
.param vdd=3.135
