Gelrange refresh, input common mode VREF/2: RPS current after a flush and a refresh, DC input
* design review R18; the deck is benches/refresh_body.sp with the common mode set here
.param dcm=0
.model gelrange_ctrl_cosim d_cosim simulation="ivlng" sim_args=["$ROOT/build/rtl/gelrange_ctrl.vvp"]
.include benches/refresh_body.sp
.end
