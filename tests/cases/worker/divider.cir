* ---------------------------------------------------------------------------
* divider.cir
* Resistive divider for a plain DC sweep
* ---------------------------------------------------------------------------
Rtop      sweep    mid    1k
Rbottom   mid      0      3k
Vsweep    sweep    0      dc 0
.end
