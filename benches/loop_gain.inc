* ==============================================================
* loop_gain.inc  Double injection between an amplifier and its gate line
* ==============================================================
* Body of the loop-gain benches. The including deck places the three
* bias blocks with the loop broken between the amplifier output a and the
* gate line b, on vdda_i behind the cell's own rail filter.

Vsrc      source  0       {vdd}
Rsrc      source  vdda    {src_r}
Xfilter   vdda    vdda_i  0  rail_filter
* iptat and iref end on a copy of vcm
Ehold     hold    0  vcm  0    1
Vip       iptat   hold  0
Vir       hold    iref  0
* run temperature as a voltage
Btemp     celsius 0     v = temper
Rtemp     celsius 0     1meg

* ==============================================================
* Injection
* ==============================================================
Vi  b  a  dc 0  ac 1
Ii  0  a  dc 0  ac 0

* ==============================================================
* Operating point on the working branch, or an error
* ==============================================================
* 1 Tohm from every node to ground keeps Newton off the false points
.option rshunt=1e12
.control
set rp_probe = "v(xptat.y) - v(xptat.emitter2)"
set ctat_probe = "v(xctat.force) - v(xctat.emitter3)"
.endc
.include bias_guard.inc

* The ac analysis solves its operating point again from the same
* guesses at the temperature and gmin kept above, so it lands on the
* same point.
.control
print v(a) v(b) i(Vip) i(Vir)
let retries = branch_retries
echo "retries = $&retries"
save a b vcm i(Vi) i(Vip) i(Vir)
ac dec 20 1 1e9
let v1 = v(a)
alter @Vi[acmag] = 0
alter @Ii[acmag] = 1
ac dec 20 1 1e9
let v1 = ac1.v1
let i2 = i(Vi)
let v1_re = real(v1)
let v1_im = imag(v1)
let i2_re = real(i2)
let i2_im = imag(i2)
set wr_singlescale
set wr_vecnames
wrdata lg.dat v1_re v1_im i2_re i2_im
.endc
