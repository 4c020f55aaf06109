fantrace bias start-up bench, the bias alone into the op amps' gates
.include ../ip/fantrace_opamp.spice

* SUPPLY
Vsupply vdd 0 pwl(0 0 10u {vdd})

* ENABLE
* From the chip's core through 1 kOhm, high with the supply
Ven endrive 0 pwl(0 0 10u {vdd})
Ren endrive en 1k

* BIAS
XBIAS vdd 0 vbp vbn vcn vbt en enb fantrace_bias

* LOAD
* The three op amps of the macro at mid-code, inputs at the common mode and outputs
* into the rated load, so every line sees the gates it drives in the macro. They are
* no cell of this configuration, so their schematic is included. The top cell's
* routing is not drawn yet, so its wire estimates stay.
Vcm cm 0 0.5
XA1 vdd 0 cm cm out1 vbp vbn vcn vbt vdd 0 0 0 0 0 0 en enb fantrace_opamp
XA2 vdd 0 cm cm out2 vbp vbn vcn vbt vdd 0 0 0 0 0 0 en enb fantrace_opamp
XA3 vdd 0 cm cm out3 vbp vbn vcn vbt vdd 0 0 0 0 0 0 en enb fantrace_opamp
Cload1 out1 0 20p
Cload2 out2 0 20p
Cload3 out3 0 20p

Cw_vbp vbp 0 150f
Cw_vbn vbn 0 150f
Cw_vcn vcn 0 150f
Cw_vbt vbt 0 150f
Cw_enb enb 0 150f

.control
set num_threads=1
save v(vdd) v(vbp) v(vbn) v(vcn) v(vbt)
tran 50n 120u 0 50n

* BIAS CHECK
* A bias that is off or still moving at the end has not settled within the window, so
* the window length stands as its settling time. That fails the row rather than voiding it.
let last = length(time) - 1
let window_us = time[last] * 1e6
let headroom_vbp = v(vdd)[last] - v(vbp)[last]
let level_vbn = v(vbn)[last]
let level_vcn = v(vcn)[last]
let level_vbt = v(vbt)[last]
if headroom_vbp < 0.3 or level_vbn < 0.3 or level_vcn < 0.3 or level_vbt < 0.2
  echo bias did not start within the window
  echo "bias_settle_us = $&window_us"
  quit 0
end

* SETTLING
* A line settles at the first sample after which it stays within 2% of its value at
* the end. A line that still moves by 0.5% over the last 40 us has not settled.
let index = vector(length(time))
let early = vecmax((time lt 80e-6) * index)
set unsettled = 0
foreach line vbp vbn vcn vbt
  let wave = v($line)
  let final = wave[last]
  if abs(wave[early] - final) > 0.005 * abs(final)
    set unsettled = 1
  end
  let outside = (abs(wave - final) - 0.02 * abs(final)) gt 0
  let settle_us = time[vecmax(outside * index) + 1] * 1e6
  set settle_$line = "$&settle_us"
  set level_$line = "$&final"
end

if $unsettled = 1
  echo a bias line did not settle within the window
  echo "bias_settle_us = $&window_us"
  quit 0
end

let slowest = $settle_vbp
if $settle_vbn > slowest
  let slowest = $settle_vbn
end
if $settle_vcn > slowest
  let slowest = $settle_vcn
end
if $settle_vbt > slowest
  let slowest = $settle_vbt
end

echo "settle_vbp_us = $settle_vbp"
echo "settle_vbn_us = $settle_vbn"
echo "settle_vcn_us = $settle_vcn"
echo "settle_vbt_us = $settle_vbt"
echo "level_vbp_v = $level_vbp"
echo "level_vbn_v = $level_vbn"
echo "level_vcn_v = $level_vcn"
echo "level_vbt_v = $level_vbt"
echo "bias_settle_us = $&slowest"
quit 0
.endc

.end
