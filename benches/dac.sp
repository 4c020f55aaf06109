fantrace trim DAC bench
.include ../ip/fantrace.spice
.include electrode.spice

.param eoffset=0

* SUPPLY
Vsupply vdd 0 {vdd}

* ELECTRODES
* Both inputs return to the body, so the output shows the offset alone.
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
Cflag_p loffp 0 100f
Cflag_n loffn 0 100f

* TRIM CODE OF A1
* Codes 0, 64 and 127 need only two levels: TRIM6 alone, and TRIM5 to TRIM0 together.
Vtrim6 trim6 0 {vdd}
Vtrim_low trim_low 0 0

Xdut vdd 0 inp inn ref out trim6 trim_low trim_low trim_low trim_low trim_low trim_low vdd 0 loffp loffn fantrace

.control
set num_threads=1
op
let rail = v(vdd)
set rail = "$&rail"
set failed = 0

* CODES 0, 64, 127 AT THE CORNER, THEN 0 AND 127 AT -20, 27 AND 85 C
* Results live in control variables, since every op starts a new plot.
* The trim sources are set to the supply level, so that they act as rail ties.
foreach step 0 1 2 3 4 5 6 7 8
  if $step = 3
    option temp=-20
  end
  if $step = 5
    option temp=27
  end
  if $step = 7
    option temp=85
  end
  if $step = 0 or $step = 3 or $step = 5 or $step = 7
    alter vtrim6 dc = 0
    alter vtrim_low dc = 0
  end
  if $step = 1
    alter vtrim6 dc = $rail
    alter vtrim_low dc = 0
  end
  if $step = 2 or $step = 4 or $step = 6 or $step = 8
    alter vtrim6 dc = $rail
    alter vtrim_low dc = $rail
  end
  op

  * BIAS CHECK
  let headroom_vbp = v(vdd) - v(xdut.vbp)
  let level_vbn = v(xdut.vbn)
  let level_vbt = v(xdut.vbt)
  if headroom_vbp < 0.3 or level_vbn < 0.3 or level_vbt < 0.2
    set failed = 1
  end

  let offset = (v(out) - v(ref)) / 10 * 1e3
  set offset_$step = "$&offset"
end

if $failed = 1
  echo bias did not start
  quit 1
end

* FIGURES
let span_low = $offset_1 - $offset_0
let span_high = $offset_2 - $offset_1
let step_cold = ($offset_4 - $offset_3) / 127
let step_room = ($offset_6 - $offset_5) / 127
let step_hot = ($offset_8 - $offset_7) / 127
let spread_cold = abs(step_cold / step_room - 1) * 100
let spread_hot = abs(step_hot / step_room - 1) * 100
let spread = spread_cold
if spread_hot > spread
  let spread = spread_hot
end
let sense = 1
if $offset_2 < $offset_0
  let sense = -1
end
let step_cold_uv = step_cold * 1e3
let step_room_uv = step_room * 1e3
let step_hot_uv = step_hot * 1e3
echo "offsets in mV at codes 0, 64 and 127: $offset_0 $offset_1 $offset_2"
echo "step in uV at -20, 27 and 85 C: $&step_cold_uv $&step_room_uv $&step_hot_uv"
echo "span_low_mv = $&span_low"
echo "span_high_mv = $&span_high"
echo "lsb_spread_pct = $&spread"
echo "code_sense = $&sense"
quit 0
.endc

.end
