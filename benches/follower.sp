fantrace op amp follower loop gain bench
.include ../ip/fantrace_bias.spice

* SUPPLY, INPUT AND REFERENCE
Vsupply vdd 0 {vdd}
Vinput input 0 0.5
Vref ref 0 0.9

* OP AMP AS A FOLLOWER WITH ITS OWN BIAS, MID-CODE
* The bias is not drawn, so its schematic is included here beside the drawn op amp.
* Feedback and load are what A1 sees in common mode: R1 into the inverting input and
* R3 + R4 to REF, the lightest load of the three loops.
XBIAS vdd 0 vbp vbn vcn vbt vdd enb fantrace_bias
XDUT vdd 0 input feedback drive vbp vbn vcn vbt vdd 0 0 0 0 0 0 vdd enb fantrace_opamp
Rfeedback out feedback 50k
Rload out ref 150k

* PROBE
* A zero-volt source in series and a zero-ampere source into the load side.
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
if level_out < 0.45 or level_out > 0.55
  echo follower off its operating point
  quit 1
end

* VOLTAGE THEN CURRENT INJECTION
alter @vprobe[acmag] = 1
* Swept to 100 MHz, as in loop_output.sp, above which the loop gain underflows to zero.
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

let dc_gain = magnitude[0]
echo "follower_dc_loop_gain_db = $&dc_gain"
echo "follower_pm_deg = $&pm"
echo "follower_gm_db = $&gm"
quit 0
.endc

.end
