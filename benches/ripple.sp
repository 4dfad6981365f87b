* ==============================================================
* ripple.sp  Bias cell ratio under rail ripple and pulses
* ==============================================================
.include ../blocks/bias_cell.spice

* ==============================================================
* Supply with ripple, shared rail with logic pulses
* ==============================================================
* gains of Erip and Gpulse are 0 in the quiet run, 1 and pulse_i with aggressors
Vdc     dc      0        {vdd}
Vsine   sine    0        sin(0 {rip_v} {rip_f})
Erip    source  dc       sine   0  0
Rsrc    source  vdda     {src_r}
* one pulse at each clock edge, both edges
Vclock  edges   0        pulse(0 1 0 0.1n 0.1n {pulse_w-0.1n} {0.5/clk_f})
Gpulse  vdda    0        edges  0  0
Xdut    vdda  vdda_i  0  vcm  vhold  iptat  iref  vdda  bias_cell
Ehold   hold    0        vcm  0  1
Vip     iptat   hold     0
Vir     hold    iref     0
* run temperature as a voltage
Btemp   celsius 0        v = temper
Rtemp   celsius 0        1meg

.include bias_nodeset.inc
.option reltol=1e-5
* 1 Tohm from every node to ground keeps Newton off those false points
.option rshunt=1e12

* operating point on the working branch, or an error
.include bias_guard.inc

.csparam tstop   = {12/clk_f}
* step_div = 2 halves the time step for the convergence rerun
.param    step_div = 1
.csparam tmax    = {1/(40*rip_f*step_div)}
.csparam t8      = {8/clk_f}
.csparam pulse_a = {pulse_i}

.control
save i(Vip) i(Vir) vdda_i dc xdut.xptat.y xdut.xptat.emitter2 xdut.xctat.force xdut.xctat.emitter3 celsius
setplot const
let run_off = 0

* quiet
tran 1n $&tstop 0 $&tmax
let ip = i(Vip)
let ir = i(Vir)
let last = length(time) - 1
let vrp = v(xdut.xptat.y) - v(xdut.xptat.emitter2)
let drop = v(dc) - v(vdda_i)
let vfe = v(xdut.xctat.force) - v(xdut.xctat.emitter3)
let const.run_off = branch_off(ip[0], ir[0], vrp[0], celsius[0], drop[0], vfe[0]) + branch_off(ip[last], ir[last], vrp[last], celsius[last], drop[last], vfe[last])
if run_off gt 0
  echo "Error: the quiet run starts or ends off the working branch"
  quit 1
end
set wr_singlescale
set wr_vecnames
wrdata ripple_quiet.dat ip ir

* with aggressors
alter @Erip[gain] = 1
alter @Gpulse[gain] = $&pulse_a
tran 1n $&tstop 0 $&tmax
let ip = i(Vip)
let ir = i(Vir)
let last = length(time) - 1
let vrp = v(xdut.xptat.y) - v(xdut.xptat.emitter2)
let drop = v(dc) - v(vdda_i)
let vfe = v(xdut.xctat.force) - v(xdut.xctat.emitter3)
let const.run_off = branch_off(ip[0], ir[0], vrp[0], celsius[0], drop[0], vfe[0]) + branch_off(ip[last], ir[last], vrp[last], celsius[last], drop[last], vfe[last])
if run_off gt 0
  echo "Error: the run with aggressors starts or ends off the working branch"
  quit 1
end
meas tran rail_pp pp v(vdda_i) from=$&t8 to=$&tstop
wrdata ripple_aggr.dat ip ir

let rail_ripple_mv = 1000*rail_pp
let retries = branch_retries
echo "rail_ripple_mv = $&rail_ripple_mv"
echo "retries = $&retries"
.endc
.end
