fantrace lead-off source bench, the block alone into 0.5 V
.include ../ip/fantrace_bias.spice

* SUPPLY
Vsupply vdd 0 pwl(0 0 10u {vdd})

* BIAS
* The bias is no cell of this configuration, so its schematic is included. EN rises
* with the supply.
XBIAS vdd 0 vbp vbn vcn vbt vdd enb fantrace_bias

* INPUTS
* Each pin is held at the input common mode through a zero-volt probe, which carries
* the source's current out of the pin.
Vhold hold 0 0.5
Vprobe_inp inp hold 0
Vprobe_inn inn hold 0

* BLOCK, ENABLED
Xdut vdd 0 inp inn loffp loffn vbp vdd vdd fantrace_leadoff
Cflag_p loffp 0 100f
Cflag_n loffn 0 100f

.control
set num_threads=1
save v(vdd) v(vbp) v(vbn) v(loffp) v(loffn) i(vprobe_inp) i(vprobe_inn)
tran 1u 3m 0 1u

* BIAS CHECK
let last = length(time) - 1
let headroom_vbp = v(vdd)[last] - v(vbp)[last]
let level_vbn = v(vbn)[last]
if headroom_vbp < 0.3 or level_vbn < 0.3
  echo bias did not start
  quit 1
end

* FLAGS
* Both inputs sit far under the threshold, so a flag that is high is a fault of the block.
if v(loffp)[last] > 0.2 or v(loffn)[last] > 0.2
  echo a flag is high with both inputs at 0.5 V
  quit 1
end

* SOURCE CURRENTS
* Means over the last 0.5 ms, once the mirror has settled. A current that still moves
* by 1% between the last two quarter-milliseconds has not settled.
meas tran inp_late avg i(vprobe_inp) from=2.75m to=3m
meas tran inp_early avg i(vprobe_inp) from=2.5m to=2.75m
meas tran inn_late avg i(vprobe_inn) from=2.75m to=3m
meas tran inn_early avg i(vprobe_inn) from=2.5m to=2.75m
if abs(inp_late - inp_early) > 0.01 * abs(inp_late) or abs(inn_late - inn_early) > 0.01 * abs(inn_late)
  echo a source current has not settled
  quit 1
end
let current_p = (inp_early + inp_late) / 2 * 1e9
let current_n = (inn_early + inn_late) / 2 * 1e9
let mismatch = 200 * abs(current_p - current_n) / abs(current_p + current_n)
echo "source_current_na = $&current_p"
echo "source_current_na = $&current_n"
echo "source_mismatch_pct = $&mismatch"
quit 0
.endc

.end
