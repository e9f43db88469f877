* double_fire: one pump stage whose phase 1 fires again after phase 2 was skipped
.option klu
.lib $COMBINED/sky130.lib.spice ff
.include $COMBINED/continuous/parameters_cap_high.spice
.temp -40
.include stage.spice
.include phases.spice
.param vdd=1.98 step=1.0

* input at VDD, output held one stage step above it
VDD IN 0 {vdd}
VOUT OUT 0 {vdd+step}

XS IN OUT PH1 PH2 0 X1 X2 PW NW pump5v_stage

.control
set num_threads=1
tran 10p 400n 0 50p
set wr_singlescale
set wr_vecnames
option numdgt=6
wrdata double_fire.dat v(X1) v(X2) v(PH1) v(PH2) i(VOUT)
.endc
.end
