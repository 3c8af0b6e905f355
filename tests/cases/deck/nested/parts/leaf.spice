* ---------------------------------------------------------------------------
* leaf.spice
* Innermost include of the nested deck
* ---------------------------------------------------------------------------
R1  a   b	1k   $ load at the pad
