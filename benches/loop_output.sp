fantrace output stage loop gain bench
.include ../ip/fantrace.spice
.include electrode.spice

.param eoffset=0

* SUPPLY
Vsupply vdd 0 {vdd}

* ELECTRODES
Vbody bodydrive 0 {vcm}
Xelectrode_body bodydrive body electrode

Vcell_inp cellp body {eoffset}
Xelectrode_inp cellp inp electrode

Vcell_inn celln body 0
Xelectrode_inn celln inn electrode

* REFERENCE AND LOAD
Vref refdrive 0 {vref}
Rref refdrive ref 10
Cload out 0 20p

* MACRO FROM ITS BLOCKS
* The top cell is rebuilt here so that the probe can sit between A3 and OUT.
XA1 vdd 0 inp fb1 out1 vbp vbn vcn vbt vdd 0 0 0 0 0 0 vdd enb fantrace_opamp
XA2 vdd 0 inn fb2 out2 vbp vbn vcn vbt vdd 0 0 0 0 0 0 vdd enb fantrace_opamp
XA3 vdd 0 pa na drive vbp vbn vcn vbt vdd 0 0 0 0 0 0 vdd enb fantrace_opamp
XGAIN out1 out2 fb1 fb2 pa na ref out 0 fantrace_gain
XBIAS vdd 0 vbp vbn vcn vbt vdd enb fantrace_bias
XLEADOFF vdd 0 inp inn loffp loffn vbp vdd 0 fantrace_leadoff

Cw_vbp vbp 0 150f
Cw_vbn vbn 0 150f
Cw_vcn vcn 0 150f
Cw_vbt vbt 0 150f
Cw_enb enb 0 150f
Cw_out1 out1 0 100f
Cw_out2 out2 0 100f

* PROBE
* A zero-volt source in series and a zero-ampere source into the load side, which carries the 20 pF.
Vprobe out drive dc 0 ac 0
Iprobe 0 out dc 0 ac 0

.control
set num_threads=1
op

* BIAS CHECK
let headroom_vbp = v(vdd) - v(vbp)
let level_vbn = v(vbn)
let level_vbt = v(vbt)
let level_out = v(out)
if headroom_vbp < 0.3 or level_vbn < 0.3 or level_vbt < 0.2
  echo bias did not start
  quit 1
end
if level_out < 0.6 or level_out > 1.2
  echo output off its operating point
  quit 1
end

* VOLTAGE THEN CURRENT INJECTION
alter @vprobe[acmag] = 1
* The sweep stops at 100 MHz: above it the loop gain is below -180 dB, where the Middlebrook
* combination underflows to zero and db() stops the deck (loop_output at ff devices, high R
* and C, 85 C and 1.98 V read exactly 0 at 668 MHz).
ac dec 40 1 100meg
alter @vprobe[acmag] = 0
alter @iprobe[acmag] = 1
ac dec 40 1 100meg

* LOOP GAIN
* Middlebrook: T = (Tv Ti - 1) / (Tv + Ti + 2)
let tv = -ac1.v(drive) / ac1.v(out)
let ip = -ac2.i(vprobe)
let ti = -ip / (ip + 1)
let loop = (tv * ti - 1) / (tv + ti + 2)
let frequency_hz = real(ac1.frequency)

* MARGINS
* Crossover is the first fall through 0 dB, and the gain margin is read at the first -180 deg crossing after it.
let points = length(frequency_hz)
let magnitude = db(loop)
let phase = 180 / pi * cph(loop)
let found_crossover = 0
let found_inversion = 0
let index = 0
while index < points - 1
  let next = index + 1
  if found_crossover = 0
    if magnitude[index] >= 0 and magnitude[next] < 0
      let share = magnitude[index] / (magnitude[index] - magnitude[next])
      let phase_at = phase[index] + share * (phase[next] - phase[index])
      let pm = 180 + phase_at
      let found_crossover = 1
    end
  end
  if found_crossover = 1 and found_inversion = 0
    if phase[index] > -180 and phase[next] <= -180
      let share = (phase[index] + 180) / (phase[index] - phase[next])
      let gain_at = magnitude[index] + share * (magnitude[next] - magnitude[index])
      let gm = -gain_at
      let found_inversion = 1
    end
  end
  let index = index + 1
end
if found_crossover = 0 or found_inversion = 0
  echo no crossover or phase inversion found
  quit 1
end

echo "pm_deg = $&pm"
echo "gm_db = $&gm"
quit 0
.endc

.end
