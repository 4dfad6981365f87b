* ==============================================================
* lugatherm.spice  Temperature-to-digital channel, top level
* ==============================================================
* The children (bias_cell, sd_integrator, strongarm) and the kit's standard
* cells are supplied with the netlist, so none is included here.

.subckt lugatherm vdda vddd gnd clk rst bs

* ------------------------------------------------------------
* Analog core
* ------------------------------------------------------------
* The PTAT source drives vint directly.
Xbias    vdda vdda_i gnd vcm vhold vint iref
+        bias_cell
Xint     vdda_i vddd gnd vint iref vhold bs_gate bsb_gate rst_gate rstb_gate vint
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
* Clock buffer
* ------------------------------------------------------------
Xclkbuf  clk      gnd gnd vddd vddd clk_buf     sky130_fd_sc_hd__clkbuf_2
Xclkinv  clk      gnd gnd vddd vddd clk_n       sky130_fd_sc_hd__clkinv_1

* ------------------------------------------------------------
* Reset retiming to the falling edge
* ------------------------------------------------------------
Xrtime   clk_n rst gnd gnd vddd vddd rst_retimed rstb_retimed
+        sky130_fd_sc_hd__dfxbp_1

* ------------------------------------------------------------
* Comparator output buffers
* ------------------------------------------------------------
* equal loads on outp and outn, so the latch adds no dynamic offset
Xoutp    outp     gnd gnd vddd vddd lower       sky130_fd_sc_hd__inv_1
Xoutn    outn     gnd gnd vddd vddd raise       sky130_fd_sc_hd__inv_1

* ------------------------------------------------------------
* SR latch, held at bs = 0 while rst
* ------------------------------------------------------------
Xlatq    lower rst_retimed bit_n gnd gnd vddd vddd bit
+        sky130_fd_sc_hd__nor3_1
Xlatqn   raise bit gnd gnd vddd vddd bit_n
+        sky130_fd_sc_hd__nor2_1

* ------------------------------------------------------------
* Drivers
* ------------------------------------------------------------
Xbsout   bit      gnd gnd vddd vddd bs          sky130_fd_sc_hd__buf_2

* bs_gate rises at once and falls one buffer delay late, bsb_gate the
* reverse: both switches conduct for about 0.1 ns, so Iref never floats
Xbitdly  bit      gnd gnd vddd vddd bit_late    sky130_fd_sc_hd__buf_1
Xsteer   bit bit_late gnd gnd vddd vddd bs_gate  sky130_fd_sc_hd__or2_1
Xdump    bit bit_late gnd gnd vddd vddd bsb_gate sky130_fd_sc_hd__nand2_1

Xrstdrv  rstb_retimed gnd gnd vddd vddd rst_gate  sky130_fd_sc_hd__inv_1
Xrstbdrv rst_retimed  gnd gnd vddd vddd rstb_gate sky130_fd_sc_hd__inv_1

.ends lugatherm
