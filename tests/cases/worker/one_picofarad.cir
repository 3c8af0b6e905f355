* ---------------------------------------------------------------------------
* one_picofarad.cir
* A known 1 pF pad behind the sweep switch
* ---------------------------------------------------------------------------
Cpad      pad      0      1p
Rleak     pad      0      1meg
Rsweep    pad      sweep  1e-6
Vsweep    sweep    0      dc 0 ac 1
.end
