* ---------------------------------------------------------------------------
* playback_tran.ctl
* Played-back model into one load, stimulus edge at time zero
* ---------------------------------------------------------------------------
alter rsweep             = 1e15
alter rfixture           = {{r_fixture}}
alter cfixture           = {{c_fixture}}
alter cnear              = {{c_near}}
alter rline              = {{r_line}}
alter cfar               = {{c_far}}
alter vfixture dc        = {{v_fixture}}
alter vsweep dc          = 0
alter vstimulus dc       = {{stimulus_start}}
alter @vstimulus[pwl]    = [ 0 {{stimulus_start}} {{edge_time}} {{stimulus_end}} ]
tran {{tmax}} {{stop}} 0 {{tmax}}
