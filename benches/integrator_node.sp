* ==============================================================
* integrator_node.sp  C_int and off conductance seen at vint
* ==============================================================
.include ../blocks/sd_integrator.spice

* levels about vcm and vhold, 0.56 to 0.72 V over the corners
.param v_level = 0.63
.param v_hold  = 0.65
.param i_ref   = 1.5u
.param r_drive = 2k
.param r_hold  = 30k
.param r_src   = 1k
.param f_meas  = 10k
.param dv      = 25m

* ==============================================================
* Block as the top loads it, switches off
* ==============================================================
Vlogic   vddd      0         {vdd}
Xdut     vddd 0 iref vhold bs bsb rst rstb vint  sd_integrator

* drivers of the steering pair and the reset gate, bs and rst low
Vbs      bs_src    0         0
Rbs      bs_src    bs        {r_drive}
Vbsb     bsb_src   0         {vdd}
Rbsb     bsb_src   bsb       {r_drive}
Vrst     rst_src   0         0
Rrst     rst_src   rst       {r_drive}
Vrstb    rstb_src  0         {vdd}
Rrstb    rstb_src  rstb      {r_drive}

* vhold follower and its hold capacitor, the Iref sink drawing through the dump switch
Vhold    hold_src  0         {v_hold}
Rhold    hold_src  vhold     {r_hold}
Chold    vhold     0         2p
Iref     iref      0         {i_ref}

* vint driven at its mean level through a source resistance
Vlevel   level     0         DC {v_level} AC 1
Rsrc     level     feed      {r_src}
Vprobe   feed      vint      0

.option gmin=1e-15 abstol=1e-15 reltol=1e-6

.csparam f_meas = {f_meas}
.csparam v_level = {v_level}
.csparam dv = {dv}

.control
set num_threads=1
save vint i(Vprobe)

* capacitance from the admittance at f_meas
ac lin 1 $&f_meas $&f_meas
let admittance = i(Vprobe)/v(vint)
let c_int_pf = imag(admittance)/(2*pi*f_meas)*1e12
echo "c_int_pf = $&c_int_pf"
destroy $curplot

* off conductance from a two-point sweep about the level
setplot const
let low = v_level - dv
let high = v_level + dv
let step = 2*dv
dc Vlevel $&low $&high $&step
let last = length(vint) - 1
let g_off_fs = (i(Vprobe)[last] - i(Vprobe)[0])/(vint[last] - vint[0])*1e15
let i_off_fa = (i(Vprobe)[last] + i(Vprobe)[0])/2*1e15
echo "g_off_fs = $&g_off_fs"
echo "i_off_fa = $&i_off_fa"
.endc
.end
