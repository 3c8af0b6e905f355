* ---------------------------------------------------------------------------
* playback.cir
* IBIS model of the pad as behavioural sources
* ---------------------------------------------------------------------------
.options {{options}}

* ---- Supply
Vvddio    vddio    0  {{vdd}}

* ---- Switching coefficients
Vku       ku       0  dc 0
Vkd       kd       0  dc 0

* ---- Model
* Currents are positive into the buffer at PAD. [Pullup] and [POWER Clamp]
* read VDDIO minus PAD, and every table holds its end value beyond its range,
* as the parser's lookup does; ngspice's pwl alone would extrapolate.
Bpulldown     pad  0      I = v(kd) * {{pulldown}}
Bpullup       pad  vddio  I = v(ku) * {{pullup}}
Bgnd_clamp    pad  0      I = {{gnd_clamp}}
Bpower_clamp  pad  vddio  I = {{power_clamp}}
Ccomp         pad  0      {{c_comp}}

* ---- Switched loads
.include {{loads}}
.end
