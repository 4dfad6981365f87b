* ==============================================================
* lugatherm.spice  Temperature-to-digital channel, top level
* ==============================================================
* The children (bias_cell, sd_integrator, strongarm) and the kit's standard
* cells are supplied with the netlist, so none is included here.

.subckt lugatherm vdda vddd gnd clk rst bs en

* ------------------------------------------------------------
* Analog core
* ------------------------------------------------------------
* The bias cell's k*Iptat source drives vint directly.
Xbias    vdda vdda_i gnd vcm vhold vint iref en
+        bias_cell
Xint     vddd gnd iref vhold bs_gate bsb_gate rst_gate rstb_gate vint
+        sd_integrator
Xcmp     vdda_i gnd clk_buf vint vcm outp outn
+        strongarm

* wire loads, about 100 um of metal 2 at 0.2 fF/um each
Cw_vint  vint   gnd  20f
Cw_vcm   vcm    gnd  20f
Cw_vhold vhold  gnd  20f
Cw_iref  iref   gnd  20f

* ------------------------------------------------------------
* Digital rail decoupling
* ------------------------------------------------------------
* 12 x 29 um x 29 um = 20 pF: a 2 pC logic burst moves vddd by 0.1 V at most
Xcfd1    vddd gnd  sky130_fd_pr__cap_mim_m3_1  w=29 l=29
Xcfd2    vddd gnd  sky130_fd_pr__cap_mim_m3_1  w=29 l=29
Xcfd3    vddd gnd  sky130_fd_pr__cap_mim_m3_1  w=29 l=29
Xcfd4    vddd gnd  sky130_fd_pr__cap_mim_m3_1  w=29 l=29
Xcfd5    vddd gnd  sky130_fd_pr__cap_mim_m3_1  w=29 l=29
Xcfd6    vddd gnd  sky130_fd_pr__cap_mim_m3_1  w=29 l=29
Xcfd7    vddd gnd  sky130_fd_pr__cap_mim_m3_1  w=29 l=29
Xcfd8    vddd gnd  sky130_fd_pr__cap_mim_m3_1  w=29 l=29
Xcfd9    vddd gnd  sky130_fd_pr__cap_mim_m3_1  w=29 l=29
Xcfd10   vddd gnd  sky130_fd_pr__cap_mim_m3_1  w=29 l=29
Xcfd11   vddd gnd  sky130_fd_pr__cap_mim_m3_1  w=29 l=29
Xcfd12   vddd gnd  sky130_fd_pr__cap_mim_m3_1  w=29 l=29

* ------------------------------------------------------------
* Clock gate and buffer
* ------------------------------------------------------------
* The tag's clock keeps running while en is low. The gate latches en
* while clk is low, so clk_gated stops low without a short pulse, and the
* buffer and everything behind it stop switching in standby.
Xclkgate clk      en  gnd gnd vddd vddd clk_gated   sky130_fd_sc_hd__dlclkp_1

* Every clocked element takes clk_buf, the comparator's own clock, so the
* latch gating and both flops see one edge whatever the slope of clk.
Xclkbuf  clk_gated gnd gnd vddd vddd clk_buf    sky130_fd_sc_hd__clkbuf_2
Xclkinv  clk_buf  gnd gnd vddd vddd clk_bufn    sky130_fd_sc_hd__clkinv_1

* ------------------------------------------------------------
* Reset retiming to the falling edge
* ------------------------------------------------------------
* rst sets the flop at once and leaves it on the next falling edge, so the
* reset gate and the latch clear hold from power-up without a clock
Xrstinv  rst      gnd gnd vddd vddd rst_n       sky130_fd_sc_hd__inv_1
Xrtime   clk_bufn rst rst_n gnd gnd vddd vddd rst_retimed rstb_retimed
+        sky130_fd_sc_hd__dfsbp_1

* ------------------------------------------------------------
* Comparator output buffers
* ------------------------------------------------------------
* equal loads on outp and outn, so the latch adds no dynamic offset
Xoutp    outp     gnd gnd vddd vddd lower       sky130_fd_sc_hd__inv_1
Xoutn    outn     gnd gnd vddd vddd raise       sky130_fd_sc_hd__inv_1

* ------------------------------------------------------------
* SR latch, cleared while rst
* ------------------------------------------------------------
* Set and reset pass only while clk_buf is high, so neither the precharge
* state nor a decision left over from reset reaches the latch once the
* retimed rst falls, which happens a flop delay after clk_buf has fallen.
Xgateset raise    clk_buf gnd gnd vddd vddd set_gated   sky130_fd_sc_hd__and2_1
Xgateclr lower    clk_buf gnd gnd vddd vddd clear_gated sky130_fd_sc_hd__and2_1
Xlatq    clear_gated rst_retimed bit_n gnd gnd vddd vddd bit
+        sky130_fd_sc_hd__nor3_1
Xlatqn   set_gated bit gnd gnd vddd vddd bit_n
+        sky130_fd_sc_hd__nor2_1

* ------------------------------------------------------------
* bs flop at the falling edge
* ------------------------------------------------------------
* Cleared by the retimed rst, and its D is the cleared latch at the
* release edge, so b_0 = 0 whichever of the two flops switches first
Xbsflop  clk_buf  bit rstb_retimed gnd gnd vddd vddd bs_q
+        sky130_fd_sc_hd__dfrtn_1

* ------------------------------------------------------------
* Drivers
* ------------------------------------------------------------
Xbsout   bs_q     gnd gnd vddd vddd bs          sky130_fd_sc_hd__buf_2

* bs_gate follows bs_q through two clock buffers, whose rise and fall
* delays match, so both edges of the Iref pulse trail clk falling alike.
* bsb_gate rises straight from bs_q and falls only after bs_late, so the
* dump switch wraps both edges of bs_gate and Iref never floats.
Xsteer1  bs_q     gnd gnd vddd vddd bs_mid      sky130_fd_sc_hd__clkbuf_1
Xsteer2  bs_mid   gnd gnd vddd vddd bs_gate     sky130_fd_sc_hd__clkbuf_1
Xbslate  bs_gate  gnd gnd vddd vddd bs_late     sky130_fd_sc_hd__clkbuf_1
Xdump    bs_q bs_late gnd gnd vddd vddd bsb_gate sky130_fd_sc_hd__nand2_1

Xrstdrv  rstb_retimed gnd gnd vddd vddd rst_gate  sky130_fd_sc_hd__inv_1
Xrstbdrv rst_retimed  gnd gnd vddd vddd rstb_gate sky130_fd_sc_hd__inv_1

.ends lugatherm
