* ==============================================================
* bias_branch.inc  Working-branch window of the bias cell
* ==============================================================
* A mismatch sample can converge, with no error printed, to a dead cell
* or to a false point of the xhigh_po model (milliamperes in Iref,
* kilovolts across a unit). branch_off() is above 0 for such a point.
*
* Newton also stops on points that are not solutions at all: at ss_cold
* one has vcp at 42 mV, the CTAT amplifier's inputs 160 mV apart and
* 45 nA unbalanced into its stage1 node, with every current, vos and the
* drop inside their windows. A transient from it returns to the working
* branch. The CTAT amplifier's balance rejects it.

.control
* window, every corner and crossing
*   k*Iptat                 0.5 to 2.5 uA
*   Iref                    0.7 to 3.5 uA
*   V(Rp) - VT*ln(8)        within 10 mV, where a dead cell reads -54 mV
*   source - vdda_i         0 to 0.1 V
*   V(force) - V(emitter3)  within 20 mV
* On the working branch the CTAT inputs differ by the amplifier's offset:
* -3.5 to +3.2 mV over the 30 enable samples at ss_cold, sigma 1.6 mV, so
* 20 mV is more than 12 sigma. vcp is no guide: the working branch has
* it at 81 mV at ss, 70 C and vdd_min, against 42 mV at the false point.
define thermal_v(celsius) 1.380649e-23*(celsius + 273.15)/1.602176634e-19
define branch_vos(vrp, celsius) vrp - thermal_v(celsius)*ln(8)
define branch_off(ip, ir, vrp, celsius, drop, vfe) (ip lt 0.5e-6) + (ip gt 2.5e-6) + (ir lt 0.7e-6) + (ir gt 3.5e-6) + (abs(branch_vos(vrp, celsius)) gt 10e-3) + (drop lt 0) + (drop gt 0.1) + (abs(vfe) gt 20e-3)

* gmin of a retry
* Each retry doubles gmin as well as stepping 1 mC: the step alone can
* lead the gmin stepping back to the same false point, and a pA of
* junction leakage moves no figure.
define retry_gmin(retries) 1e-12*2^retries
.endc
