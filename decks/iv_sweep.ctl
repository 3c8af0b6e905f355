* ---------------------------------------------------------------------------
* iv_sweep.ctl
* DC sweep of the pad through the sweep switch
* ---------------------------------------------------------------------------
alter rsweep      = 1e-6
alter rfixture    = 1e15
alter cfixture    = 1e-21
alter cnear       = 1e-21
alter rline       = 1e15
alter cfar        = 1e-21
alter voe_n dc    = {{oe_n}}
alter vout dc     = {{out}}
alter vfixture dc = 0
alter vsweep dc   = 0
dc vsweep {{from}} {{to}} {{step}}
