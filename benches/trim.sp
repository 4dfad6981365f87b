* ==============================================================
* trim.sp  Bias cell current ratio over temperature
* ==============================================================
.include ../blocks/bias_cell.spice

* ==============================================================
* Supply and terminations
* ==============================================================
Vsrc   source  0      {vdd}
Rsrc   source  vdda   {src_r}
Xdut   vdda  vdda_i  0  vcm  vhold  iptat  iref  vdda  bias_cell
* iptat and iref end on a copy of vcm, at vint's mean level
Ehold  hold    0      vcm  0  1
Vip    iptat   hold   0
Vir    hold    iref   0
* run temperature as a voltage
Btemp  celsius 0      v = temper
Rtemp  celsius 0      1meg

* Starting guesses near the working point: a cold start of Newton can
* land on a false point of the xhigh_po voltage coefficient, hundreds
* of volts, which a dc sweep then carries along. Each temperature is
* therefore a fresh operating point from these guesses.
.include bias_nodeset.inc

* Newton tolerances tightened for ppm-level ratios
.option reltol=1e-6 vntol=1e-9 abstol=1e-15
* 1 Tohm from every node to ground keeps Newton off those false points
.option rshunt=1e12

* operating point at the corner, on the working branch or an error
.include bias_guard.inc

.csparam tmin = {temp_min}
.csparam tmax = {temp_max}

.control
* operating point at the corner
let ip = i(Vip)
let ir = i(Vir)
let ratio_dc = ip/ir
let p_bias_uw = -i(Vsrc)*v(source)*1e6
let vdda_i_v = v(vdda_i)
let vcm_v = v(vcm)
let vhold_v = v(vhold)
echo "iptat_a = $&ip"
echo "iref_a = $&ir"
echo "ratio_dc = $&ratio_dc"
echo "p_bias_uw = $&p_bias_uw"
echo "vdda_i_v = $&vdda_i_v"
echo "vcm_v = $&vcm_v"
echo "vhold_v = $&vhold_v"

* headroom at the corner: OTA tails and common modes, mirror and sink
let ptat_cm_v = v(xdut.xptat.x)
let ptat_tail_vds_v = v(xdut.xptat.tail)
let ctat_cm_v = v(xdut.xctat.emitter3)
let ctat_tail_vds_v = v(xdut.xctat.tail)
let mirror_vsd_v = v(vdda_i) - v(xdut.xptat.source1)
let sink_vds_v = v(xdut.xmirrors.sinkr)
echo "ptat_cm_v = $&ptat_cm_v"
echo "ptat_tail_vds_v = $&ptat_tail_vds_v"
echo "ctat_cm_v = $&ctat_cm_v"
echo "ctat_tail_vds_v = $&ctat_tail_vds_v"
echo "mirror_vsd_v = $&mirror_vsd_v"
echo "sink_vds_v = $&sink_vds_v"

* temperature sweep, 5 C steps
* Each point starts from amplifier inputs guessed from the last good
* point, its Vbe 2 mV/K lower. A point off the working branch (a false
* Newton solution of the xhigh_po model) is solved again 1 mC higher
* and at twice the gmin, at most four times.
save source vdda_i i(Vip) i(Vir) xdut.xptat.x xdut.xptat.y xdut.xptat.emitter2 xdut.xctat.force xdut.xctat.emitter3
set corner_plot = $curplot
setplot const
let last_temp = 0
let last_x = 0
let last_y = 0
let last_force = 0
let last_emitter3 = 0
setplot $corner_plot
let const.last_temp = branch_celsius
let const.last_x = v(xdut.xptat.x)
let const.last_y = v(xdut.xptat.y)
let const.last_force = v(xdut.xctat.force)
let const.last_emitter3 = v(xdut.xctat.emitter3)
setplot const
let npoints = (tmax - tmin)/5 + 1
let temps = tmin + 5*vector(npoints)
let ratios = vector(npoints)
let k = 0
let attempt = 0
let bad = 0
let gk = 0
while k lt npoints
  let tk = temps[k]
  let const.attempt = 0
  let const.bad = 1
  let const.gk = retry_gmin(0)
  let fall = 2e-3*(tk - last_temp)
  let guess_x = last_x - fall
  let guess_y = last_y - fall
  let guess_force = last_force - fall
  let guess_emitter3 = last_emitter3 - fall
  alterparam guess_x = $&guess_x
  alterparam guess_y = $&guess_y
  alterparam guess_force = $&guess_force
  alterparam guess_emitter3 = $&guess_emitter3
  reset
  while bad gt 0
    option temp = $&tk
    option gmin = $&gk
    op
    let value = i(Vip)/i(Vir)
    let vrp = v(xdut.xptat.y) - v(xdut.xptat.emitter2)
    let drop = v(source) - v(vdda_i)
    let const.bad = (value lt 0.2) + (value gt 0.95) + branch_off(i(Vip), i(Vir), vrp, tk, drop, v(xdut.xctat.force) - v(xdut.xctat.emitter3))
    if bad gt 0
      let ip = i(Vip)
      let ir = i(Vir)
      let vos_mv = 1000*branch_vos(vrp, tk)
      echo "off the working branch at $&tk C: iptat $&ip A, iref $&ir A, vos $&vos_mv mV, rail drop $&drop V"
      if attempt gt 3
        echo "Error: no sane operating point at $&tk C"
        quit 1
      end
      destroy $curplot
      let const.attempt = attempt + 1
      let const.branch_retries = branch_retries + 1
      let const.tk = tk + 1e-3
      let const.gk = retry_gmin(attempt)
    end
  end
  let const.ratios[k] = i(Vip)/i(Vir)
  let const.last_temp = tk
  let const.last_x = v(xdut.xptat.x)
  let const.last_y = v(xdut.xptat.y)
  let const.last_force = v(xdut.xctat.force)
  let const.last_emitter3 = v(xdut.xctat.emitter3)
  let const.k = k + 1
  destroy $curplot
end

setplot new
let temperature = temps
let ratio = ratios
setscale temperature
set wr_singlescale
set wr_vecnames
wrdata trim.dat ratio
let retries = branch_retries
echo "retries = $&retries"
.endc
.end
