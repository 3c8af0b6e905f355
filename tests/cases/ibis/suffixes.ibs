| ---------------------------------------------------------------------------
| suffixes.ibs
| Model written with scale and unit letters
| ---------------------------------------------------------------------------
| Scale letters, unit letters and keyword spellings
[IBIS Ver]   2.1
[Comment Char]  #_char
# from here on comments start with a hash; | is plain text
[file_name]  suffixes.ibs
[FILE REV]   1
[Notes]      Value | tokens cover T G M k m u n p f.
             Second line of the notes.
[component]  suffixes
[manufacturer]  SkyWater Technology Foundry
[package]
R_pkg   1.5m    NA      2M          # milli, NA, mega
L_pkg   10nH    NA      NA
C_pkg   3pF     NA      NA
[pin]   SIGNAL_NAME     MODEL_NAME
1       PAD             suffixes
[model] suffixes
model_type  Output
c_comp      1.2pF  1fF  2.5e-12F
[temperature_range]  25  100  -40
[VOLTAGE_RANGE]      1.8V  1.62V  1.98V
[PULLDOWN]
0.0V     0.0      NA        NA
1.8V     -4.2mA   -3.1kA    7GA
2.5      3TA      4uA       5.5e-3mA
[gnd_clamp]
-1.0     -10mA    NA        NA
0        0        NA        NA
[END]
