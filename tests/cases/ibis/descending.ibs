| ---------------------------------------------------------------------------
| descending.ibs
| Model with tables in descending order
| ---------------------------------------------------------------------------
|
| gpiov2 output pad, every table in descending voltage order
|
[IBIS Ver]          2.1
[File Name]         gpiov2.ibs
[File Rev]          0.1
[Source]
ngspice runs of sky130_fd_io__top_gpiov2
[Notes]
Output driver at full drive strength.
The clamps are measured with the driver in high impedance.
|
[Component]         sky130_fd_io__top_gpiov2
[Manufacturer]      SkyWater Technology Foundry
[Package]
| variable          typ             min             max
R_pkg               120m            NA              NA
L_pkg               1.9nH           1.5nH           2.3nH
C_pkg               0.45pF          0.40pF          0.50pF
[Pin]   signal_name          model_name
1       PAD                  gpiov2_out
2       VDDIO                POWER
3       VSSIO                GND
|
[Model]             gpiov2_out
Model_type          I/O
| variable          typ             min             max
C_comp              2.1pF           1.9pF           2.4pF
[Temperature Range] 25              100             -40
[Voltage Range]     3.3V            3.0V            3.6V
|
[Pulldown]
| voltage           I(typ)          I(min)          I(max)
6.6                 52.3mA          38.0mA          70.9mA
3.3                 47.5mA          34.8mA          63.1mA
1.65                33.9mA          24.6mA          45.2mA
0.0                 0.0             0.0             0.0
-1.0                -18.7mA         -13.1mA         -26.4mA
-3.3                -41.2mA         -30.5mA         -55.8mA
|
[Pullup]
| voltage           I(typ)          I(min)          I(max)
6.6                 -47.9mA         -34.9mA         -64.2mA
3.3                 -42.6mA         -31.1mA         -57.4mA
1.65                -29.8mA         -21.7mA         -40.3mA
0.0                 1.2uA           0.8uA           1.7uA
-1.0                16.1mA          11.5mA          22.8mA
-3.3                36.4mA          26.2mA          49.7mA
|
[GND Clamp]
| voltage           I(typ)          I(min)          I(max)
3.3                 -5.7nA          -2.6nA          -9.8nA
0.0                 -3.1nA          NA              -4.4nA
-0.5                -2.4uA          -1.1uA          -5.2uA
-1.0                -11.3mA         -7.9mA          -15.6mA
-3.3                -96.4mA         -71.2mA         NA
|
[POWER Clamp]
| voltage           I(typ)          I(min)          I(max)
3.3                 4.9nA           NA              8.3nA
0.0                 2.2nA           1.3nA           3.5nA
-0.5                1.8uA           0.7uA           4.1uA
-1.0                9.2mA           6.4mA           12.9mA
-3.3                88.1mA          64.3mA          117.5mA
|
[End]
