* ---------------------------------------------------------------------------
* unknown_model.cir
* Names a device model that no file defines
* ---------------------------------------------------------------------------
Xbad      sweep    0      0    0    nokit__nfet    w=1 l=1
Vsweep    sweep    0      dc 0
.end
