fantrace gain network bench, the network alone at one operating point

* DRIVE
* The two first-stage outputs at different levels, REF and OUT held at 0 V as A3's loop would
Vout1 out1 0 1.0
Vout2 out2 0 0.8
Vref ref 0 0
Vout out 0 0

XDUT out1 out2 fb1 fb2 pa na ref out 0 fantrace_gain

.control
set num_threads=1
op

* FIRST STAGE
let first_gain = (v(out1) - v(out2)) / (v(fb1) - v(fb2))

* BRIDGE
* Each leg is a divider to 0 V, so its R4/R3 ratio is k / (1 - k).
let kb = v(pa) / v(out1)
let ka = v(na) / v(out2)
let ratio_b = kb / (1 - kb)
let ratio_a = ka / (1 - ka)
let ratio_error_ppm = (ratio_a / ratio_b - 1) * 1e6

echo "first_stage_gain = $&first_gain"
echo "bridge_ratio_b = $&ratio_b"
echo "bridge_ratio_a = $&ratio_a"
echo "bridge_ratio_error_ppm = $&ratio_error_ppm"
quit 0
.endc

.end
