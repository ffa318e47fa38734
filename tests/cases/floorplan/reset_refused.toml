# Comparator whose reset devices (1.25 um) are no whole number of the latch
# row's 0.6 um fingers, so the row of groups refuses them. Copied from the
# design file of the comparator with that one size changed.
#
# Comparator of the flash slice
#
# Starting point B3 of the planning sketches: the split-tail preamplifier
# S1s5, the pulsed equaliser timed from CLKB and the double-tail latch with a
# 0.2 um cross-coupled PMOS pair. The sketch biased IBIAS at 1 uA through a
# 1 um diode; the cell takes the specified 5 uA through a diode five times as
# wide, so every mirrored current is the sketch's. The plain preamplifier is
# the best plain point of the sketches (n2L2), kept so that the search can
# weigh both stages. Sizes are in microns, and fingers split the width.

name = "igm_comparator"
input_stage = "split_tail"
ibias_ua = 5.0

# Split-tail preamplifier
[stage.split_tail]
# Bias diode on IBIAS
bias = {w = 5.0, l = 2.0, fingers = 5}

# Split tails, the INN replica and its tail
split_tail = {w = 4.6, l = 2.0}
replica = {w = 2.0, l = 0.6}
replica_tail = {w = 2.0, l = 2.0}

# PMOS bias diode, coupling gate source and diode, coupling device
bias_p = {w = 2.0, l = 1.0}
gate_source = {w = 1.2, l = 1.0}
gate_diode = {w = 0.25, l = 0.5}
coupling = {w = 5.5, l = 0.5}
gate_cap = {w = 4.0, l = 4.0}
keeper = {w = 0.375, l = 0.5}

# Input pair, diode loads and bleeds
pair = {w = 8.0, l = 0.6, fingers = 2}
load = {w = 1.2, l = 0.6}
bleed = {w = 2.0, l = 1.0}

# Plain preamplifier: NMOS pair, PMOS diode loads, tail 1:1 from the bias diode
[stage.plain]
bias = {w = 4.0, l = 1.0}
tail = {w = 4.0, l = 1.0}
pair = {w = 4.0, l = 0.5, fingers = 2}
load = {w = 1.2, l = 0.6}
sense = {w = 2.0, l = 1.0}
sense_load = {w = 2.0, l = 1.0}
tail_p = {w = 4.0, l = 1.0}
pair_p = {w = 0.6, l = 0.2, fingers = 2}
fold_diode = {w = 0.6, l = 0.5}
fold_mirror = {w = 0.3, l = 0.5}
fold_keep = {w = 1.0, l = 1.0}
fold_equaliser = {w = 0.5, l = 0.13}
fold_leak = {w = 0.3, l = 2.0}

# Clocked stages behind either preamplifier
[size]
# Clock inverter
clock_p = {w = 1.5, l = 0.13}
clock_n = {w = 0.75, l = 0.13}

# Equaliser pulse: slow inverter, NAND, driver, switches
delay_p = {w = 0.3, l = 0.13}
delay_n = {w = 0.15, l = 1.5}
nand_p = {w = 0.3, l = 0.13}
nand_n = {w = 0.6, l = 0.13}
driver_p = {w = 0.6, l = 0.13}
driver_n = {w = 0.3, l = 0.13}
equaliser_p = {w = 2.0, l = 0.13}
equaliser_n = {w = 1.0, l = 0.13}

# Double-tail first stage
stage_pair = {w = 2.0, l = 0.5, fingers = 2}
stage_tail = {w = 1.0, l = 0.13, fingers = 2}
precharge = {w = 0.5, l = 0.13}

# Latch
latch_tail = {w = 4.0, l = 0.13, fingers = 2}
latch_p = {w = 2.4, l = 0.2}
latch_n = {w = 0.6, l = 0.13}
reset = {w = 1.25, l = 0.2}
