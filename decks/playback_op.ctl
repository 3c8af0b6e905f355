* ---------------------------------------------------------------------------
* playback_op.ctl
* Operating point of the played-back model
* ---------------------------------------------------------------------------
alter vku dc      = {{ku}}
alter vkd dc      = {{kd}}
alter rsweep      = {{sweep}}
alter rfixture    = {{fixture}}
alter cfixture    = 1e-21
alter cnear       = 1e-21
alter rline       = 1e15
alter cfar        = 1e-21
alter vsweep dc   = {{bias}}
alter vfixture dc = {{termination}}
op
