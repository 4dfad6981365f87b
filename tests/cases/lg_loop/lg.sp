* ==============================================================
* lg.sp  Double injection on a two-pole loop
* ==============================================================
* inverting gain 1000 with a 1 kHz pole, 10k output resistance at a,
* load at b (50k, 10p), divider b to c (100k, 100k, 3.18p at c)
* copy 1: Vi1 ac 1 for v1; copy 2: Ii2 ac 1 into a2 for i2
.subckt loop a b
E1      e1   0    0    c    1000
Rpole   e1   e2   1k
Cpole   e2   0    159.155n
E2      e3   0    e2   0    1
Ro      e3   a    10k
RL      b    0    50k
CL      b    0    10p
R1      b    c    100k
R2      c    0    100k
C2      c    0    3.18p
.ends

X1      a1   b1   loop
Vi1     b1   a1   dc 0  ac 1
X2      a2   b2   loop
Vi2     b2   a2   dc 0  ac 0
Ii2     0    a2   dc 0  ac 1

.control
set num_threads=1
set numdgt=10
set wr_singlescale
set wr_vecnames
ac dec 10 1 1g
let v1_re = real(v(a1))
let v1_im = imag(v(a1))
let i2_re = real(i(vi2))
let i2_im = imag(i(vi2))
wrdata lg.dat v1_re v1_im i2_re i2_im
.endc
.end
