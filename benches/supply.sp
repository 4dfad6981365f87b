* ==============================================================
* supply.sp  Bias cell ratio at both supply ends
* ==============================================================
.include ../blocks/bias_cell.spice

* ==============================================================
* Two copies, one at each end of the supply range
* ==============================================================
Vlo     source_lo  0        {vdd_min}
Rlo     source_lo  vdda_lo  {src_r}
Xlo     vdda_lo  vdda_i_lo  0  vcm_lo  vhold_lo  iptat_lo  iref_lo  vdda_lo  bias_cell
Ehlo    hold_lo    0        vcm_lo  0  1
Viplo   iptat_lo   hold_lo  0
Virlo   hold_lo    iref_lo  0

Vhi     source_hi  0        {vdd_max}
Rhi     source_hi  vdda_hi  {src_r}
Xhi     vdda_hi  vdda_i_hi  0  vcm_hi  vhold_hi  iptat_hi  iref_hi  vdda_hi  bias_cell
Ehhi    hold_hi    0        vcm_hi  0  1
Viphi   iptat_hi   hold_hi  0
Virhi   hold_hi    iref_hi  0

* Starting guesses near the working point: a cold start of Newton can
* land on a false point of the xhigh_po voltage coefficient, hundreds
* of volts. Each temperature is a fresh operating point from these.
.nodeset v(vdda_i_lo)={vdd_min-0.025} v(xlo.vgp)={vdd_min-1.15} v(xlo.vgc)={vdd_min-1.15}
+ v(xlo.vcp)={vdd_min-1.5} v(xlo.vbn)=0.55 v(xlo.xmirrors.vbc)=0.85
+ v(xlo.xptat.x)=0.68 v(xlo.xptat.y)=0.68 v(xlo.xctat.force)=0.66
+ v(xlo.xctat.emitter3)=0.66 v(xlo.xmirrors.sum)=0.65 v(vcm_lo)=0.65
.nodeset v(vdda_i_hi)={vdd_max-0.025} v(xhi.vgp)={vdd_max-1.15} v(xhi.vgc)={vdd_max-1.15}
+ v(xhi.vcp)={vdd_max-1.5} v(xhi.vbn)=0.55 v(xhi.xmirrors.vbc)=0.85
+ v(xhi.xptat.x)=0.68 v(xhi.xptat.y)=0.68 v(xhi.xctat.force)=0.66
+ v(xhi.xctat.emitter3)=0.66 v(xhi.xmirrors.sum)=0.65 v(vcm_hi)=0.65

* Newton tolerances tightened for ppm-level ratios
.option reltol=1e-6 vntol=1e-9 abstol=1e-15
* 1 Tohm from every node to ground keeps Newton off those false points
.option rshunt=1e12

* working-branch window, branch_off()
.include bias_branch.inc

.csparam tmin = {temp_min}
.csparam tmax = {temp_max}

.control
set num_threads=1
save i(Viplo) i(Virlo) i(Viphi) i(Virhi) xlo.xptat.x xlo.xptat.y xhi.xptat.x xhi.xptat.y
+ xlo.xctat.force xlo.xctat.emitter3 xhi.xctat.force xhi.xctat.emitter3
+ xlo.xptat.emitter2 xhi.xptat.emitter2 source_lo source_hi vdda_i_lo vdda_i_hi

* temperature sweep, both copies at once
* A point off the working branch (a false Newton solution of the
* xhigh_po model) is solved again 1 mC higher and at twice the gmin,
* at most four times. Each copy is held to the working-branch window
* as well as to a sane ratio.
setplot const
let npoints = (tmax - tmin)/5 + 1
let temps = tmin + 5*vector(npoints)
let ratios_lo = vector(npoints)
let ratios_hi = vector(npoints)
let dxys_lo = vector(npoints)
let dxys_hi = vector(npoints)

let k = 0
let attempt = 0
let bad = 0
let retries = 0
let gk = 0
while k lt npoints
  let tk = temps[k]
  let const.attempt = 0
  let const.bad = 1
  let const.gk = retry_gmin(0)
  while bad gt 0
    option temp = $&tk
    option gmin = $&gk
    op
    let rlo = i(Viplo)/i(Virlo)
    let rhi = i(Viphi)/i(Virhi)
    let offlo = branch_off(i(Viplo), i(Virlo), v(xlo.xptat.y) - v(xlo.xptat.emitter2), tk, v(source_lo) - v(vdda_i_lo),
+ v(xlo.xctat.force) - v(xlo.xctat.emitter3))
    let offhi = branch_off(i(Viphi), i(Virhi), v(xhi.xptat.y) - v(xhi.xptat.emitter2), tk, v(source_hi) - v(vdda_i_hi),
+ v(xhi.xctat.force) - v(xhi.xctat.emitter3))
    let const.bad = (rlo lt 0.2) + (rlo gt 0.95) + (rhi lt 0.2) + (rhi gt 0.95) + offlo + offhi
    if bad gt 0
      let iplo = i(Viplo)
      let irlo = i(Virlo)
      let iphi = i(Viphi)
      let irhi = i(Virhi)
      let droplo = v(source_lo) - v(vdda_i_lo)
      let drophi = v(source_hi) - v(vdda_i_hi)
      let voslo_mv = 1000*branch_vos(v(xlo.xptat.y) - v(xlo.xptat.emitter2), tk)
      let voshi_mv = 1000*branch_vos(v(xhi.xptat.y) - v(xhi.xptat.emitter2), tk)
      echo "off the working branch at $&tk C: iptat $&iplo, $&iphi A, iref $&irlo, $&irhi A, vos $&voslo_mv, $&voshi_mv mV, rail drop $&droplo, $&drophi V"
      if attempt gt 3
        echo "Error: no sane operating point at $&tk C"
        quit 1
      end
      destroy $curplot
      let const.attempt = attempt + 1
      let const.retries = retries + 1
      let const.tk = tk + 1e-3
      let const.gk = retry_gmin(attempt)
    end
  end
  let const.ratios_lo[k] = i(Viplo)/i(Virlo)
  let const.ratios_hi[k] = i(Viphi)/i(Virhi)
  let const.dxys_lo[k] = v(xlo.xptat.x) - v(xlo.xptat.y)
  let const.dxys_hi[k] = v(xhi.xptat.x) - v(xhi.xptat.y)
  let const.k = k + 1
  destroy $curplot
end

setplot new
let temperature = temps
let ratio_lo = ratios_lo
let ratio_hi = ratios_hi
let dxy_lo = dxys_lo
let dxy_hi = dxys_hi
setscale temperature
set wr_singlescale
set wr_vecnames
wrdata supply.dat ratio_lo ratio_hi dxy_lo dxy_hi
echo "retries = $&retries"
.endc
.end
