* ==========================================================================
* window.spice  operating-point window of either power mode
* ==========================================================================
* Control lines, included inside .control right after an op. bias_ok is
* set only when the supply current lies in the window of the power mode
* that lp_s selects and vcas sits at vdd.

let idd_op = -i(vdd)
let vcas_op = v(xdut.vcas)
let lp_op = v(lp_s)
print idd_op vcas_op lp_op

* full power, or low power, kept as variables because a later analysis
* hides this plot's vectors
set idd_min = 6m
set idd_max = 14m
if lp_op > v(vdd)/2
  set idd_min = 2.5m
  set idd_max = 7m
end

set bias_ok = 0
if (idd_op > $idd_min) & (idd_op < $idd_max) & (vcas_op > vdd - 0.05) & (vcas_op < vdd + 0.01)
  set bias_ok = 1
end
