* ==============================================================
* trim.sp  Bias cell current ratio over temperature
* ==============================================================
.include ../blocks/bias_cell.spice

* ==============================================================
* Supply and terminations
* ==============================================================
Vsrc   source  0      {vdd}
Rsrc   source  vdda   {src_r}
Xdut   vdda  vdda_i  0  vcm  vhold  iptat  iref  bias_cell
* iptat and iref end on a copy of vcm, at vint's mean level
Ehold  hold    0      vcm  0  1
Vip    iptat   hold   0
Vir    hold    iref   0

* Starting guesses near the working point: a cold start of Newton can
* land on a false point of the xhigh_po voltage coefficient, hundreds
* of volts, which a dc sweep then carries along. Each temperature is
* therefore a fresh operating point from these guesses.
.include bias_nodeset.inc

* Newton tolerances tightened for ppm-level ratios
.option reltol=1e-6 vntol=1e-9 abstol=1e-15
* 1 Tohm from every node to ground keeps Newton off those false points
.option rshunt=1e12

.csparam tmin = {temp_min}
.csparam tmax = {temp_max}

.control
set num_threads=1
save source vcm vhold vdda_i i(Vip) i(Vir) i(Vsrc) xdut.vgp xdut.vgc xdut.vcp xdut.vbn
+ xdut.xptat.x xdut.xptat.tail xdut.xctat.emitter3 xdut.xctat.tail xdut.xptat.source1 xdut.xmirrors.sinkr

* operating point at the corner
op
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
* A point off the working branch (a false Newton solution of the
* xhigh_po model) is solved again 1 mC higher, at most four times.
setplot const
let npoints = (tmax - tmin)/5 + 1
let temps = tmin + 5*vector(npoints)
let ratios = vector(npoints)
let k = 0
let attempt = 0
let bad = 0
while k lt npoints
  let tk = temps[k]
  let const.attempt = 0
  let const.bad = 1
  while bad gt 0
    option temp = $&tk
    op
    let value = i(Vip)/i(Vir)
    let const.bad = (value lt 0.2) + (value gt 0.95)
    if bad gt 0
      if attempt gt 3
        echo "Error: no sane operating point at $&tk C"
        quit 1
      end
      destroy $curplot
      let const.attempt = attempt + 1
      let const.tk = tk + 1e-3
    end
  end
  let const.ratios[k] = i(Vip)/i(Vir)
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
.endc
.end
