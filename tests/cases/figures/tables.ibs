| ---------------------------------------------------------------------------
| tables.ibs
| gpiov2 strong driver with every I-V table ascending
| ---------------------------------------------------------------------------
[IBIS Ver]          2.1
[File Name]         tables.ibs
[File Rev]          1.0
[Source]
runway-ibis, from ngspice runs of the kit's transistor netlist
[Notes]
Cell under test: sky130_fd_io__gpiov2_opath.
C_comp is taken at vdd/2 with the driver three-stated.
|
[Component]         sky130_fd_io__gpiov2
[Manufacturer]      SkyWater sky130 open process kit
[Package]
| variable          typ             min             max
R_pkg               0.000000e0      NA              NA
L_pkg               0.000000e0      NA              NA
C_pkg               0.000000e0      NA              NA
[Pin]   signal_name          model_name
1       PAD                  gpiov2_strong
|
[Model]             gpiov2_strong
Model_type          3-state
| variable          typ             min             max
C_comp              2.100000e-12    1.900000e-12    2.400000e-12
|
| variable          typ             min             max
[Temperature Range] 2.500000e1      1.250000e2      -4.000000e1
[Voltage Range]     3.300000e0      3.000000e0      3.600000e0
|
[Pulldown]
| voltage           I(typ)          I(min)          I(max)
-3.600000e0         -6.812000e-2    -4.905000e-2    -9.377000e-2
-1.200000e0         -5.230000e-2    -3.861000e-2    -7.014000e-2
0.000000e0          1.100000e-9     8.000000e-10    1.700000e-9
1.650000e0          6.915000e-2     4.872000e-2     9.663000e-2
3.300000e0          8.402000e-2     5.918000e-2     1.175000e-1
7.200000e0          8.977000e-2     6.204000e-2     1.262000e-1
|
[Pullup]
| voltage           I(typ)          I(min)          I(max)
-3.600000e0         5.931000e-2     4.127000e-2     8.215000e-2
-1.200000e0         4.417000e-2     3.088000e-2     6.102000e-2
0.000000e0          -9.000000e-10   -6.000000e-10   -1.400000e-9
1.650000e0          -5.704000e-2    -3.969000e-2    -7.981000e-2
3.300000e0          -7.116000e-2    -4.952000e-2    -9.874000e-2
6.600000e0          -7.689000e-2    -5.301000e-2    -1.068000e-1
|
[GND Clamp]
| voltage           I(typ)          I(min)          I(max)
-3.600000e0         -3.207000e0     -2.712000e0     -3.810000e0
-1.000000e0         -2.114000e-1    -1.635000e-1    -2.870000e-1
-5.000000e-1        -1.300000e-6    -4.000000e-7    -5.100000e-6
0.000000e0          -2.000000e-11   -1.000000e-11   -4.000000e-11
3.000000e0          -3.000000e-11   -2.000000e-11   -6.000000e-11
|
[POWER Clamp]
| voltage           I(typ)          I(min)          I(max)
-3.600000e0         2.961000e0      2.483000e0      3.544000e0
-1.000000e0         1.876000e-1     1.402000e-1     2.533000e-1
-5.000000e-1        8.000000e-7     2.000000e-7     3.600000e-6
0.000000e0          2.000000e-11    1.000000e-11    5.000000e-11
[End]
