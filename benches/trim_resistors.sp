* ==============================================================
* trim_resistors.sp  Trim bench with the resistors' mismatch alone
* ==============================================================
* The transistors' and pnps' mismatch coefficients are zeroed after the
* kit's own, so each sample keeps exactly the resistor draws that the
* same seed gives the trim bench.
.param sw_mm_vth0_sky130_fd_pr__nfet_01v8        = 0
.param sw_mm_vth0_sky130_fd_pr__pfet_01v8        = 0
.param sw_mm_tox_lv                              = 0
.param sw_mm_sky130_fd_pr__pnp_05v5_W0p68L0p68_bf = 0
.param sw_mm_sky130_fd_pr__pnp_05v5_W0p68L0p68_is = 0
.include trim.sp
