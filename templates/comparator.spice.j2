{%- macro m(name, d, g, s, b, key) -%}
{%- set size = sizes[key] -%}
{%- if name in shifts -%}
V{{ name }}_SHIFT {{ g }} {{ name }}_G {{ shifts[name] }}
{% set g = name ~ "_G" -%}
{%- endif -%}
{{ name }} {{ d }} {{ g }} {{ s }} {{ b }} {{ size.model }} w={{ um(size.finger) }}u l={{ um(size.l) }}u ng=1 m={{ size.fingers }}
{%- if mismatch is not none %} mm_ok={{ mismatch[groups[name]] }}{% endif %}
{%- endmacro -%}
* {{ name }}: double-tail comparator behind a {{ stage_text }} preamplifier
* Written by iguardmatch.comparator from {{ source }}; do not edit.
.subckt {{ name }} INP INN CLK IBIAS OUTP OUTN VDD VSS
{%- if input_stage == "split_tail" %}
* Bias diode, split tails and the INN replica with its tail
{{ m("XMB", "IBIAS", "IBIAS", "VSS", "VSS", "bias") }}
{{ m("XMT1", "S1", "IBIAS", "VSS", "VSS", "split_tail") }}
{{ m("XMT2", "S2", "IBIAS", "VSS", "VSS", "split_tail") }}
{{ m("XMR", "PB", "INN", "SR", "VSS", "replica") }}
{{ m("XMTR", "SR", "IBIAS", "VSS", "VSS", "replica_tail") }}
* Coupling device, its gate one diode drop above the replica source
{{ m("XMPB", "PB", "PB", "VDD", "VDD", "bias_p") }}
{{ m("XMG", "G", "PB", "VDD", "VDD", "gate_source") }}
{{ m("XMDG", "G", "G", "SR", "VSS", "gate_diode") }}
{{ m("XMC", "S1", "G", "S2", "VSS", "coupling") }}
{{ m("XMCG", "VSS", "G", "VSS", "VSS", "gate_cap") }}
{{ m("XMK1", "VDD", "G", "S1", "VSS", "keeper") }}
{{ m("XMK2", "VDD", "G", "S2", "VSS", "keeper") }}
* Input pair, diode loads and bleeds
{{ m("XMP1", "AN", "INP", "S1", "VSS", "pair") }}
{{ m("XMP2", "AP", "INN", "S2", "VSS", "pair") }}
{{ m("XML1", "AN", "AN", "VDD", "VDD", "load") }}
{{ m("XML2", "AP", "AP", "VDD", "VDD", "load") }}
{{ m("XMBL1", "AN", "PB", "VDD", "VDD", "bleed") }}
{{ m("XMBL2", "AP", "PB", "VDD", "VDD", "bleed") }}
{%- else %}
* Bias diode and tail
{{ m("XMB", "IBIAS", "IBIAS", "VSS", "VSS", "bias") }}
{{ m("XMT", "TP", "IBIAS", "VSS", "VSS", "tail") }}
* Input pair and diode loads
{{ m("XMP1", "AN", "INP", "TP", "VSS", "pair") }}
{{ m("XMP2", "AP", "INN", "TP", "VSS", "pair") }}
{{ m("XML1", "AN", "AN", "VDD", "VDD", "load") }}
{{ m("XML2", "AP", "AP", "VDD", "VDD", "load") }}
* PMOS pair for the low end of the threshold range. Where a low threshold leaves the
* NMOS pair without headroom, TP falls towards ground and XMS passes the tail current
* that the pair cannot take into XMSL, whose mirror XMTQ feeds the PMOS pair. Each side's
* current is folded through an NMOS mirror into the load on the other side, so that INP
* moves AN as the NMOS pair does. XMA1 and XMA2 keep a quarter of the PMOS tail current
* in each fold diode, so that neither fold node collapses when the pair steers fully,
* and XMSF equalises the fold nodes in the pulse that equalises AN and AP. Above the
* low end TP sits high, XMS is off, and the leaks XMD1 and XMD2 hold the fold nodes and
* the mirrors off.
{{ m("XMS", "PD", "IBIAS", "TP", "VSS", "sense") }}
{{ m("XMSL", "PD", "PD", "VDD", "VDD", "sense_load") }}
{{ m("XMTQ", "TQ", "PD", "VDD", "VDD", "tail_p") }}
{{ m("XMQ1", "FP", "INP", "TQ", "VDD", "pair_p") }}
{{ m("XMQ2", "FN", "INN", "TQ", "VDD", "pair_p") }}
{{ m("XMF1", "FP", "FP", "VSS", "VSS", "fold_diode") }}
{{ m("XMF2", "FN", "FN", "VSS", "VSS", "fold_diode") }}
{{ m("XMM1", "AP", "FP", "VSS", "VSS", "fold_mirror") }}
{{ m("XMM2", "AN", "FN", "VSS", "VSS", "fold_mirror") }}
{{ m("XMA1", "FP", "PD", "VDD", "VDD", "fold_keep") }}
{{ m("XMA2", "FN", "PD", "VDD", "VDD", "fold_keep") }}
{{ m("XMSF", "FP", "EQ", "FN", "VSS", "fold_equaliser") }}
{{ m("XMD1", "FP", "IBIAS", "VSS", "VSS", "fold_leak") }}
{{ m("XMD2", "FN", "IBIAS", "VSS", "VSS", "fold_leak") }}
{%- endif %}
* Clock inverter
{{ m("XMCKP", "CLKB", "CLK", "VDD", "VDD", "clock_p") }}
{{ m("XMCKN", "CLKB", "CLK", "VSS", "VSS", "clock_n") }}
* Equaliser pulse: EQB = NAND(CLKB, C2), where C2 is CLKB inverted with a slow fall
{{ m("XMDP", "C2", "CLKB", "VDD", "VDD", "delay_p") }}
{{ m("XMDN", "C2", "CLKB", "VSS", "VSS", "delay_n") }}
{{ m("XMNP1", "EQB", "CLKB", "VDD", "VDD", "nand_p") }}
{{ m("XMNP2", "EQB", "C2", "VDD", "VDD", "nand_p") }}
{{ m("XMNN1", "EQB", "CLKB", "O1", "VSS", "nand_n") }}
{{ m("XMNN2", "O1", "C2", "VSS", "VSS", "nand_n") }}
{{ m("XMEP", "EQ", "EQB", "VDD", "VDD", "driver_p") }}
{{ m("XMEN", "EQ", "EQB", "VSS", "VSS", "driver_n") }}
* Equaliser switches across the preamplifier outputs
{{ m("XMSP", "AN", "EQB", "AP", "VDD", "equaliser_p") }}
{{ m("XMSN", "AN", "EQ", "AP", "VSS", "equaliser_n") }}
* Double-tail first stage
{{ m("XMI1", "DIN", "AN", "TAIL", "VSS", "stage_pair") }}
{{ m("XMI2", "DIP", "AP", "TAIL", "VSS", "stage_pair") }}
{{ m("XMCT", "TAIL", "CLK", "VSS", "VSS", "stage_tail") }}
{{ m("XMPR1", "DIN", "CLK", "VDD", "VDD", "precharge") }}
{{ m("XMPR2", "DIP", "CLK", "VDD", "VDD", "precharge") }}
* Latch with its clocked tail and the reset devices
{{ m("XMLT", "LT", "CLKB", "VDD", "VDD", "latch_tail") }}
{{ m("XMXP1", "OUTN", "OUTP", "LT", "VDD", "latch_p") }}
{{ m("XMXP2", "OUTP", "OUTN", "LT", "VDD", "latch_p") }}
{{ m("XMXN1", "OUTN", "OUTP", "VSS", "VSS", "latch_n") }}
{{ m("XMXN2", "OUTP", "OUTN", "VSS", "VSS", "latch_n") }}
{{ m("XMRS1", "OUTN", "DIN", "VSS", "VSS", "reset") }}
{{ m("XMRS2", "OUTP", "DIP", "VSS", "VSS", "reset") }}
.ends {{ name }}
