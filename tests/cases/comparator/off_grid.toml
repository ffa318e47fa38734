# A comparator with a length off the 5 nm grid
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
reset = {w = 1.2, l = 0.203}
