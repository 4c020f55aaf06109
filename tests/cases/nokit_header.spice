* run at tt, 1.8 V, 27 C on a kit that is not installed
.lib /opt/nokit/models/nokit.lib.spice tt
.temp 27
.param vdd=1.8
.param vcm=0.5
.param vref=0.9
