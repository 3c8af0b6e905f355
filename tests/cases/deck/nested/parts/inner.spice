* ---------------------------------------------------------------------------
* inner.spice
* Middle include of the nested deck
* ---------------------------------------------------------------------------
* Paths here are relative to this folder
.param   vdd=3.3
.inc leaf.spice

* Definitions met in a whole file are not read
.lib unused
.include nowhere.spice
.endl unused
