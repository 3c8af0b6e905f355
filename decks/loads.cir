* ---------------------------------------------------------------------------
* loads.cir
* Switched loads shared by the session and the playback circuit
* ---------------------------------------------------------------------------
* Every switch starts open, at 1e15 ohm or 1e-21 F, and the analyses close
* theirs with alter. An open resistor leaks 3.3 fA at 3.3 V.
Rsweep    pad        sweep      1e15
Vsweep    sweep      0          dc 0 ac 1
Rfixture  pad        fixture    1e15
Vfixture  fixture    0          dc 0
Cfixture  pad        0          1e-21
Cnear     pad        0          1e-21
Rline     pad        line_near  1e15
Oline     line_near  0  line_far  0  line50
Cfar      line_far   0          1e-21
* The far end holds 1e15 ohm to ground like an open switch, so that the
* operating point has a DC path there; without it ngspice finds the matrix
* singular at line_far and falls back on gmin stepping.
Rfar      line_far   0          1e15

* Lossless line, 50 ohm and 1 ns; TRA stops on "timestep too small" here.
.model line50 ltra r=0 g=0 l=50n c=20p len=1
