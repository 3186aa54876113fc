# 80 GHz quadrature Colpitts VCO, default design inputs

[vco]
centre_ghz = 80.0
vcc_v = 3.3
vtune_min_v = 0.5
vtune_max_v = 2.8
load_ohm = 50.0
tuning_pct = 12.0

[tank_coil]
shape = "square"
turns = 1
width_um = 4.0
space_um = 2.0
inductance_ph = 35.0

[core]
branch_ma = 6.0               # tail current of one quarter at tt
peak_ft_fraction = 0.93       # every HBT keeps at least this share of the peak fT
c2_over_c1 = 0.9              # C2 against the core's base-emitter capacitance at tt
cascode_base_drop_v = 0.55    # VCC less the cascode base, at tt
star_drop_v = 1.5             # VCC less the star centre, at tt
load_drop_v = 0.3
degeneration_v = 0.1
pair_feed_ohm = 2000.0

[varactor]
length_um = 0.2
finger_um = 1.0
window_v = [0.2, 0.6]         # gate to channel at the top and the bottom of the tuning input
gate_feed_ohm = 5000.0
well_feed_ohm = 10000.0
divider_ohm = 40000.0

[band]
margin_pct = 0.6              # kept from every band limit at every corner, small-signal

[star]
feed_ohm = 300.0
resonance_ratio = 0.975       # in-phase common-mode resonance against the middle of the 2 f0 band at tt

[feed_coil]
width_um = 4.0
space_um = 2.0

[bias]
reference_ua = 250.0
ptat_nx = 8
pmos_w_um = 40.0
pmos_l_um = 1.0
pmos_ng = 8
tail_ratio = 2
divider_ma = 2.5
start_ohm = 100000.0
cascode_w_um = 10.0
cascode_l_um = 0.5
cascode_ng = 2
decoupling_ff = 2000.0
