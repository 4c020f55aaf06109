fantrace common-mode rejection bench
.include ../ip/fantrace.spice

.param eoffset=0

* SUPPLY
Vsupply vdd 0 {vdd}

* ELECTRODES
* The common-mode drive sits on the body electrode, so both signal electrodes follow it.
Vbody bodydrive 0 dc {vcm} ac 0
Rs_body bodydrive bodyskin 1k
Rp_body bodyskin body 620k
Cp_body bodyskin body 4.7n

Vcell_inp cellp body dc {eoffset} ac 0.5
Rs_inp cellp skinp 1k
Rp_inp skinp inp 620k
Cp_inp skinp inp 4.7n

Vcell_inn celln body dc 0 ac 0.5 180
Rs_inn celln skinn 1k
Rp_inn skinn inn 620k
Cp_inn skinn inn 4.7n

* REFERENCE AND LOAD
Vref refdrive 0 {vref}
Rref refdrive ref 10
Cload out 0 20p

* MACRO AT MID-CODE
Xdut vdd 0 inp inn ref out vdd 0 0 0 0 0 0 fantrace

.control
set num_threads=1
op

* BIAS CHECK
let headroom_vbp = v(vdd) - v(xdut.vbp)
let level_vbn = v(xdut.vbn)
if headroom_vbp < 0.3 or level_vbn < 0.3
  echo bias did not start
  quit 1
end

* DIFFERENTIAL GAIN
ac lin 1 50 50
let gain_dm = mag((v(out) - v(ref)) / (v(cellp) - v(celln)))

* COMMON-MODE GAIN
alter @vcell_inp[acmag] = 0
alter @vcell_inn[acmag] = 0
alter @vbody[acmag] = 1
ac lin 1 50 50
let gain_cm = mag((v(out) - v(ref)) / v(bodydrive))

let cmrr_db = abs(20 * log10(ac1.gain_dm / gain_cm))
echo "cmrr_50hz_db = $&cmrr_db"
quit 0
.endc

.end
