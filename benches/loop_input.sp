fantrace input stage loop gain bench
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
* The top cell is rebuilt here so that the probes can sit between the op amp outputs and out1, out2.
XA1 vdd 0 inp fb1 drive1 vbp vbn vcn vbt vdd 0 0 0 0 0 0 vdd enb fantrace_opamp
XA2 vdd 0 inn fb2 drive2 vbp vbn vcn vbt vdd 0 0 0 0 0 0 vdd enb fantrace_opamp
XA3 vdd 0 pa na out vbp vbn vcn vbt vdd 0 0 0 0 0 0 vdd enb fantrace_opamp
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

* PROBES
* Each probe is a zero-volt source in series and a zero-ampere source into the load side.
Vprobe1 out1 drive1 dc 0 ac 0
Vprobe2 out2 drive2 dc 0 ac 0
Iprobe1 0 out1 dc 0 ac 0
Iprobe2 0 out2 dc 0 ac 0

.control
set num_threads=1
op

* BIAS CHECK
let headroom_vbp = v(vdd) - v(vbp)
let level_vbn = v(vbn)
let level_vbt = v(vbt)
let level_out1 = v(out1)
if headroom_vbp < 0.3 or level_vbn < 0.3 or level_vbt < 0.2
  echo bias did not start
  quit 1
end
if level_out1 < 0.3 or level_out1 > 0.7
  echo input stage output off its operating point
  quit 1
end

* COMMON MODE, VOLTAGE THEN CURRENT
alter @vprobe1[acmag] = 1
alter @vprobe2[acmag] = 1
* Swept to 100 MHz, as in loop_output.sp, above which the loop gain underflows to zero.
ac dec 40 1 100meg
alter @vprobe1[acmag] = 0
alter @vprobe2[acmag] = 0
alter @iprobe1[acmag] = 1
alter @iprobe2[acmag] = 1
ac dec 40 1 100meg

* DIFFERENTIAL MODE, VOLTAGE THEN CURRENT
alter @iprobe1[acmag] = 0
alter @iprobe2[acmag] = 0
alter @vprobe1[acmag] = 1
alter @vprobe2[acmag] = 1
alter @vprobe2[acphase] = 180
ac dec 40 1 100meg
alter @vprobe1[acmag] = 0
alter @vprobe2[acmag] = 0
alter @iprobe1[acmag] = 1
alter @iprobe2[acmag] = 1
alter @iprobe2[acphase] = 180
ac dec 40 1 100meg

* LOOP GAINS
* Middlebrook: T = (Tv Ti - 1) / (Tv + Ti + 2). Sums of the two sides give the common mode, differences the differential mode.
let tv_cm = -(ac1.v(drive1) + ac1.v(drive2)) / (ac1.v(out1) + ac1.v(out2))
let ip_cm = -(ac2.i(vprobe1) + ac2.i(vprobe2))
let ti_cm = -ip_cm / (ip_cm + 2)
let loop_cm = (tv_cm * ti_cm - 1) / (tv_cm + ti_cm + 2)
let tv_dm = -(ac3.v(drive1) - ac3.v(drive2)) / (ac3.v(out1) - ac3.v(out2))
let ip_dm = -(ac4.i(vprobe1) - ac4.i(vprobe2))
let ti_dm = -ip_dm / (ip_dm + 2)
let loop_dm = (tv_dm * ti_dm - 1) / (tv_dm + ti_dm + 2)
let frequency_hz = real(ac1.frequency)

* MARGINS
* Crossover is the first fall through 0 dB, and the gain margin is read at the first -180 deg crossing after it.
let points = length(frequency_hz)
foreach mode cm dm
  let magnitude = db(loop_$mode)
  let phase = 180 / pi * cph(loop_$mode)
  let found_crossover = 0
  let found_inversion = 0
  let index = 0
  while index < points - 1
    let next = index + 1
    if found_crossover = 0
      if magnitude[index] >= 0 and magnitude[next] < 0
        let share = magnitude[index] / (magnitude[index] - magnitude[next])
        let phase_at = phase[index] + share * (phase[next] - phase[index])
        let pm_$mode = 180 + phase_at
        let found_crossover = 1
      end
    end
    if found_crossover = 1 and found_inversion = 0
      if phase[index] > -180 and phase[next] <= -180
        let share = (phase[index] + 180) / (phase[index] - phase[next])
        let gain_at = magnitude[index] + share * (magnitude[next] - magnitude[index])
        let gm_$mode = -gain_at
        let found_inversion = 1
      end
    end
    let index = index + 1
  end
  if found_crossover = 0 or found_inversion = 0
    echo no crossover or phase inversion found in the $mode loop
    quit 1
  end
end

echo "pm_cm_deg = $&pm_cm"
echo "gm_cm_db = $&gm_cm"
echo "pm_dm_deg = $&pm_dm"
echo "gm_dm_db = $&gm_dm"
quit 0
.endc

.end
