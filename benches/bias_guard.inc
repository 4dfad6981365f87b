* ==============================================================
* bias_guard.inc  Bias cell operating point on its working branch
* ==============================================================
* Solves the operating point of the cell, on nets source, vdda_i and
* celsius and the probes Vip and Vir; rp_probe is the voltage across Rp
* and ctat_probe the CTAT amplifier's input difference (cell xdut unless
* the deck sets them). A point off the working branch is solved again
* 1 mC higher and at twice the gmin, at most four times, and then ends
* the run with an error, so the sample prints no figure. Later analyses
* keep the temperature and gmin that gave the working branch.

.control
set num_threads=1
if $?rp_probe = 0
  set rp_probe = "v(xdut.xptat.y) - v(xdut.xptat.emitter2)"
end
if $?ctat_probe = 0
  set ctat_probe = "v(xdut.xctat.force) - v(xdut.xctat.emitter3)"
end
.endc

.include bias_branch.inc

.control
setplot const
let branch_retries = 0
let branch_bad = 1
let branch_temp = 0
let branch_gmin = retry_gmin(0)
while branch_bad gt 0
  op
  let branch_ip = i(Vip)
  let branch_ir = i(Vir)
  let branch_vrp = $rp_probe
  let branch_celsius = v(celsius)
  let branch_drop = v(source) - v(vdda_i)
  let branch_vfe = $ctat_probe
  let const.branch_bad = branch_off(branch_ip, branch_ir, branch_vrp, branch_celsius, branch_drop, branch_vfe)

  * off the branch: report, then retry or fail
  if branch_bad gt 0
    let branch_vos_mv = 1000*branch_vos(branch_vrp, branch_celsius)
    let branch_vfe_mv = 1000*branch_vfe
    echo "off the working branch at $&branch_celsius C: iptat $&branch_ip A, iref $&branch_ir A, vos $&branch_vos_mv mV, rail drop $&branch_drop V, ctat inputs $&branch_vfe_mv mV"
    if branch_retries gt 3
      echo "Error: no operating point on the working branch after $&branch_retries retries"
      quit 1
    end
    let const.branch_temp = branch_celsius + 1e-3
    let const.branch_retries = branch_retries + 1
    let const.branch_gmin = retry_gmin(branch_retries)
    destroy $curplot
    option temp = $&branch_temp
    option gmin = $&branch_gmin
  end
end

* the CTAT amplifier's input difference on the working branch, against the
* guard's 20 mV
let branch_ctat_mv = 1000*branch_vfe
echo "ctat_inputs_mv = $&branch_ctat_mv"
.endc
