* ---------------------------------------------------------------------------
* playback.cir
* IBIS model of the pad as behavioural sources
* ---------------------------------------------------------------------------
.options {{options}}

* ---- Supply
Vvddio    vddio    0  {{vdd}}

* ---- Stimulus
* OUT of the transistor session, as a logic level of 0 or 1. Above one half
* it selects the rising pair of switching coefficients, below it the
* falling pair.
Vstimulus  stimulus  0  dc 0 pwl(0 0 1 0)

* ---- Switching coefficients
* The pair of the run's edge holds Ku and Kd solved from its two waveform
* tables, from the stimulus edge on. The other pair holds the settled state
* before that edge, as the I-V tables define it.
Vku_rising   ku_rising   0  {{ku_rising}}
Vkd_rising   kd_rising   0  {{kd_rising}}
Vku_falling  ku_falling  0  {{ku_falling}}
Vkd_falling  kd_falling  0  {{kd_falling}}
Bku       ku       0  V = v(stimulus) > 0.5 ? v(ku_rising) : v(ku_falling)
Bkd       kd       0  V = v(stimulus) > 0.5 ? v(kd_rising) : v(kd_falling)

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
