* ==============================================================
* comparator_offset.sp  Comparator input offset by bisection
* ==============================================================
.include ../blocks/strongarm.spice

.param ts = {1/clk_f}

Vana     vdda_i   0        {vdd}
Vclk     clk_src  0        PULSE(0 {vdd} {ts/2} 1n 1n {ts/2-1n} {ts})
Rclk     clk_src  clk      1k
Xclkbuf  clk 0 0 vdda_i vdda_i clk_buf  sky130_fd_sc_hd__clkbuf_2
Xdut     vdda_i 0 clk_buf inp inn outp outn  strongarm
Xoutp    outp 0 0 vdda_i vdda_i lower  sky130_fd_sc_hd__inv_1
Xoutn    outn 0 0 vdda_i vdda_i raise  sky130_fd_sc_hd__inv_1

* vcm's own level at the corner: a Vbe at one Iptat unit
Ivcm     vdda_i   vcm      0.25u
XQcm     0 0 vcm  sky130_fd_pr__pnp_05v5_W3p40L3p40

* Both inputs are driven stiffly, so kickback cannot move either and the
* flip point is the latch's own offset.
Einn     inn      0        vcm      0  1
Einp     inp      shift    vcm      0  1
Vdiff    shift    0        0

.csparam ts = {ts}

.control
set num_threads=1
save clk_buf raise lower

* bisection bounds and steps
let low   = -20m
let high  = 20m
let steps = 16
let stop  = 2*ts
let idle  = 1.5*ts - 20n
let judge = 2*ts - 20n

* a rerun in the same folder starts the record afresh
echo > comparator_offset.txt
let k = 0
while k < steps
  let mid = (low + high)/2
  alter vdiff dc = $&mid
  tran 0.1n $&stop 0 0.1n
  meas tran raise_idle find v(raise) at=$&idle
  meas tran lower_idle find v(lower) at=$&idle
  meas tran raise_end  find v(raise) at=$&judge
  meas tran lower_end  find v(lower) at=$&judge
  echo "decision $&k $&mid $&raise_idle $&lower_idle $&raise_end $&lower_end" >> comparator_offset.txt
  let up = raise_end gt lower_end
  setplot const
  if tran1.up
    let high = mid
  else
    let low = mid
  end
  destroy all
  let k = k + 1
end
.endc
.end
