* ==============================================================
* strongarm.spice  StrongARM latch comparator, NMOS input pair
* ==============================================================
* Precharged with outp and outn high while clk is low; decides at the rising
* edge. outn falls when inp is above inn.

.subckt strongarm vdda_i gnd clk inp inn outp outn

* ------------------------------------------------------------
* Tail switch
* ------------------------------------------------------------
* wide and short: the tail node falls within a fraction of a ns
XMtail    tail   clk    gnd    gnd    sky130_fd_pr__nfet_01v8  w=2 l=0.15
+ ad=0.58 as=0.58 pd=4.58 ps=4.58

* ------------------------------------------------------------
* Input pair
* ------------------------------------------------------------
* Common mode 0.55 to 0.73 V gives only 0.1 to 0.3 V over the threshold at
* ss_cold, ample for a decision that has half a clock (590 ns). L = 0.5 um
* for matching (about 5 mV sigma) and W = 2 um a side to keep the gate charge that
* kicks back onto vcm to a few fC.
* ABBA quad: two half-width units each, separate instances so each unit
* draws its own mismatch; the end dummies are shorted to gnd and dropped
XMinp_a   xn     inp    tail   gnd    sky130_fd_pr__nfet_01v8  w=1 l=0.5
+ ad=0.29 as=0.29 pd=2.58 ps=2.58
XMinn_a   xp     inn    tail   gnd    sky130_fd_pr__nfet_01v8  w=1 l=0.5
+ ad=0.29 as=0.29 pd=2.58 ps=2.58
XMinn_b   xp     inn    tail   gnd    sky130_fd_pr__nfet_01v8  w=1 l=0.5
+ ad=0.29 as=0.29 pd=2.58 ps=2.58
XMinp_b   xn     inp    tail   gnd    sky130_fd_pr__nfet_01v8  w=1 l=0.5
+ ad=0.29 as=0.29 pd=2.58 ps=2.58

* ------------------------------------------------------------
* Cross-coupled latch
* ------------------------------------------------------------
* minimum length for regeneration speed; 1 um loads each output lightly
XMlatn1   outn   outp   xn     gnd    sky130_fd_pr__nfet_01v8  w=1 l=0.15
+ ad=0.29 as=0.29 pd=2.58 ps=2.58
XMlatn2   outp   outn   xp     gnd    sky130_fd_pr__nfet_01v8  w=1 l=0.15
+ ad=0.29 as=0.29 pd=2.58 ps=2.58
XMlatp1   outn   outp   vdda_i vdda_i sky130_fd_pr__pfet_01v8  w=1 l=0.15
+ ad=0.29 as=0.29 pd=2.58 ps=2.58
XMlatp2   outp   outn   vdda_i vdda_i sky130_fd_pr__pfet_01v8  w=1 l=0.15
+ ad=0.29 as=0.29 pd=2.58 ps=2.58

* ------------------------------------------------------------
* Precharge
* ------------------------------------------------------------
* xn and xp are precharged too, so no charge from the last decision remains
* half-width devices: the low half clock (590 ns) leaves ample time to reset
XMpreon   outn   clk    vdda_i vdda_i sky130_fd_pr__pfet_01v8  w=0.5 l=0.15
+ ad=0.15 as=0.15 pd=1.58 ps=1.58
XMpreop   outp   clk    vdda_i vdda_i sky130_fd_pr__pfet_01v8  w=0.5 l=0.15
+ ad=0.15 as=0.15 pd=1.58 ps=1.58
XMprexn   xn     clk    vdda_i vdda_i sky130_fd_pr__pfet_01v8  w=0.5 l=0.15
+ ad=0.15 as=0.15 pd=1.58 ps=1.58
XMprexp   xp     clk    vdda_i vdda_i sky130_fd_pr__pfet_01v8  w=0.5 l=0.15
+ ad=0.15 as=0.15 pd=1.58 ps=1.58

.ends strongarm
