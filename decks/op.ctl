* ---------------------------------------------------------------------------
* op.ctl
* Operating point, pad held by the sweep source or loaded
* ---------------------------------------------------------------------------
alter rsweep      = {{sweep}}
alter rfixture    = {{fixture}}
alter cfixture    = 1e-21
alter cnear       = 1e-21
alter rline       = 1e15
alter cfar        = 1e-21
alter voe_n dc    = {{oe_n}}
alter vout dc     = {{out}}
alter vsweep dc   = {{bias}}
alter vfixture dc = {{termination}}
op
