# ---------------------------------------------------------------------------
# spec_load_to_vccd.toml
# gpiov2 spec with a DC load ending at the core supply
# ---------------------------------------------------------------------------

[cell]
name      = "sky130_fd_io__gpiov2_opath"
kit       = "sky130"
component = "sky130_fd_io__gpiov2"
model     = "gpiov2_strong"
pin       = "PAD"
file      = "gpiov2.ibs"
reason    = """The whole pad sky130_fd_io__top_gpiov2 stops in ngspice on \
sky130_fd_pr__esd_nfet_g5v0d10v5 with W = 5.4 um, narrower than the \
smallest bin of that model (17.5 um). Its output path simulates and is the \
cell under test; the input buffer, its ESD and the analog mux are left out, \
so C_comp and the clamp currents lack their share of the pad's loading."""

# Strong push-pull, drive mode 110. Levels are 0, vdd (VDDIO) or vccd.
[control]
dm_h2         = "vdd"
dm_h1         = "vdd"
dm_h0         = "0"
dm_h_n2       = "0"
dm_h_n1       = "0"
dm_h_n0       = "vdd"
hld_i_h_n     = "vdd"
hld_i_ovr_h   = "vdd"
od_h          = "0"
slow          = "0"
oe_n_driving  = "0"
oe_n_off      = "vccd"
out_low       = "0"
out_high      = "vccd"

# I-V sweep from -vdd(max) to 2 vdd(max). Currents in A, voltages in V.
# A clamp step of 75 mA leaves the shared three-column clamp table under
# 100 rows; the pad draws 3.81 A at -3.6 V at max, 12.8 mA per 10 mV.
[sweep]
base_step            = 0.32
finest_step          = 0.01
clamp_step           = 0.075
split_jump_share     = 0.5
refine_factor        = 10
refine_limit         = 3
interpolation_floor  = 2e-4
interpolation_share  = 0.01
row_fit_share        = 0.9

# C_comp from the pad admittance, driver three-stated, pad at vdd/2.
[ccomp]
bias_share = 0.5
frequency  = 10e6

[fixture]
r_fixture = 50
l_fixture = 0
c_fixture = 5e-12
v_fixture = ["0", "vdd"]
r_load    = 50

[transient]
edge_time        = 10e-12
settle_tolerance = 2e-3
probe_stop       = 45e-9
stop_quantum     = 10e-9
stop_margin      = 1.2
doubling_limit   = 3
row_error_share  = 2e-3
edge_margin      = 2e-9
seam_share       = 0.05

[dc_playback]
resistances  = [25, 100, 1000]
terminations = ["0", "vccd"]

[correlation]
level_bound = 20e-3
