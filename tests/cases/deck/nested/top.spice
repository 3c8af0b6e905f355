* ---------------------------------------------------------------------------
* top.spice
* Deck with nested includes and a section
* ---------------------------------------------------------------------------
* Nested includes and a library section
.title nested

.INCLUDE "parts/inner.spice"
.lib 'models/library.lib' typical

V1    vdd   0	{vdd}
+     ac 0
.end
