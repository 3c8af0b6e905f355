* ---------------------------------------------------------------------------
* playback_op.ctl
* Operating point of the played-back model
* ---------------------------------------------------------------------------
* Both pairs hold the state, so that the stimulus, which source stepping
* ramps from zero with every other source, selects the same coefficients.
alter vstimulus dc   = 1
alter vku_rising dc  = {{ku}}
alter vkd_rising dc  = {{kd}}
alter vku_falling dc = {{ku}}
alter vkd_falling dc = {{kd}}
alter rsweep         = {{sweep}}
alter rfixture       = {{fixture}}
alter cfixture       = 1e-21
alter cnear          = 1e-21
alter rline          = 1e15
alter cfar           = 1e-21
alter vsweep dc      = {{bias}}
alter vfixture dc    = {{termination}}
op
