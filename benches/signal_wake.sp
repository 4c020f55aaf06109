fantrace signal bench through a power-down
.include ../ip/fantrace.spice
.include electrode.spice

.param eoffset=0

* SUPPLY
Vsupply vdd 0 pwl(0 0 10u {vdd})

* ELECTRODES
Vbody bodydrive 0 {vcm}
Xelectrode_body bodydrive body electrode

* 1 mVpp at 40 Hz, split in antiphase between the two electrodes
Vcell_inp cellp body dc {eoffset} sin({eoffset} 0.25m 40)
Xelectrode_inp cellp inp electrode

Vcell_inn celln body dc 0 sin(0 -0.25m 40)
Xelectrode_inn celln inn electrode

* ENABLE
* From the chip's core through 1 kOhm: low from 23.9 to 24.9 ms, so that the fit from
* 25 ms starts 100 us after the rising edge
Ven endrive 0 pwl(0 0 10u {vdd} 23.9m {vdd} 23.90001m 0 24.9m 0 24.90001m {vdd})
Ren endrive en 1k

* REFERENCE AND LOAD
Vref refdrive 0 {vref}
Rref refdrive ref 10
Cload out 0 20p
Cflag_p loffp 0 100f
Cflag_n loffn 0 100f

* MACRO AT MID-CODE
Xdut vdd 0 inp inn ref out vdd 0 0 0 0 0 0 en 0 loffp loffn fantrace

.control
set num_threads=1
save v(vdd) v(inp) v(inn) v(out) v(ref) v(xdut.vbp) v(xdut.vbn)
tran 20u 75m 0 20u

* BIAS CHECK
let last = length(time) - 1
let headroom_vbp = v(vdd)[last] - v(xdut.vbp)[last]
let level_vbn = v(xdut.vbn)[last]
if headroom_vbp < 0.3 or level_vbn < 0.3
  echo bias did not start
  quit 1
end

let vin = v(inp) - v(inn)
let vout = v(out) - v(ref)
set wr_singlescale
set wr_vecnames
wrdata signal.dat vin vout
quit 0
.endc

.end
