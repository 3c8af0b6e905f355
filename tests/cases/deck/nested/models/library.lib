* ---------------------------------------------------------------------------
* library.lib
* Library with typical and spare sections
* ---------------------------------------------------------------------------
* Two sections, of which the deck calls one
.lib typical
.param corner=0
.include typical.spice
.endl typical

.lib slow
.param corner=1
.include slow.spice
.endl slow
