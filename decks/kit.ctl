* ---------------------------------------------------------------------------
* kit.ctl
* Pad into a kit table's load, OUT ramped at time zero
* ---------------------------------------------------------------------------
alter rsweep      = 1e15
alter rfixture    = 1e15
alter cfixture    = 1e-21
alter cnear       = {{c_load}}
alter rline       = 1e15
alter cfar        = 1e-21
alter voe_n dc    = {{oe_n}}
alter vout dc     = {{out_start}}
alter @vout[pwl]  = [ 0 {{out_start}} {{ramp}} {{out_end}} ]
alter vfixture dc = 0
alter vsweep dc   = 0
tran {{tmax}} {{stop}} 0 {{tmax}}
