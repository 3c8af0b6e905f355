R1  a   b	1k   $ load at the pad
