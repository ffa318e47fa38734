# written by python3 -m iguardmatch.sizing.offset_split --write; do not edit
design = "igm_comparator"
stage = "split_tail"
corner = "tt"
vcm = 0.6
fingerprint = "e8cad2e25dea4fbf5a78a3e79f31fe296e9c7ea6d680b63c3be4029c23c7a54b"

[[sensitivity]]
group = "input_pair"
shifted = "XMP1"
devices = ["XMP1", "XMP2"]
delta_mv = 5
nominal_mv = 0.0390625
plus_mv = 5.03906
minus_mv = -4.96094

[[sensitivity]]
group = "loads"
shifted = "XML1"
devices = ["XML1", "XML2"]
delta_mv = 5
nominal_mv = 0.0390625
minus_mv = -1.13281

[[sensitivity]]
group = "loads"
shifted = "XMBL1"
devices = ["XMBL1", "XMBL2"]
delta_mv = 5
nominal_mv = 0.0390625
plus_mv = 1.05469
minus_mv = -0.976562

[[sensitivity]]
group = "tails"
shifted = "XMT1"
devices = ["XMT1", "XMT2"]
delta_mv = 5
nominal_mv = 0.0390625
plus_mv = 0.742188
minus_mv = -0.742187

[[sensitivity]]
group = "tails"
shifted = "XMR"
devices = ["XMR"]
delta_mv = 5
nominal_mv = 0.0390625
plus_mv = -0.0390625
minus_mv = -0.0390625

[[sensitivity]]
group = "tails"
shifted = "XMTR"
devices = ["XMTR"]
delta_mv = 5
nominal_mv = 0.0390625
plus_mv = -0.0390625
minus_mv = 0.0390625

[[sensitivity]]
group = "tails"
shifted = "XMPB"
devices = ["XMPB"]
delta_mv = 5
nominal_mv = 0.0390625
plus_mv = 0.0390625
minus_mv = -0.0390625

[[sensitivity]]
group = "tails"
shifted = "XMG"
devices = ["XMG"]
delta_mv = 5
nominal_mv = 0.0390625
plus_mv = -0.0390625
minus_mv = 0.0390625

[[sensitivity]]
group = "tails"
shifted = "XMDG"
devices = ["XMDG"]
delta_mv = 5
nominal_mv = 0.0390625
plus_mv = 0.0390625
minus_mv = -0.0390625

[[sensitivity]]
group = "tails"
shifted = "XMC"
devices = ["XMC"]
delta_mv = 5
nominal_mv = 0.0390625
plus_mv = 0.0390625
minus_mv = -0.0390625

[[sensitivity]]
group = "tails"
shifted = "XMCG"
devices = ["XMCG"]
delta_mv = 5
nominal_mv = 0.0390625
plus_mv = -0.0390625
minus_mv = -0.0390625

[[sensitivity]]
group = "tails"
shifted = "XMK1"
devices = ["XMK1", "XMK2"]
delta_mv = 5
nominal_mv = 0.0390625
plus_mv = -0.195312
minus_mv = 0.195313

[[sensitivity]]
group = "bias"
shifted = "XMB"
devices = ["XMB"]
delta_mv = 5
nominal_mv = 0.0390625
plus_mv = 0.0390625
minus_mv = 0.0390625

[[sensitivity]]
group = "equaliser"
shifted = "XMSP"
devices = ["XMSP"]
delta_mv = 5
nominal_mv = 0.0390625
plus_mv = 0.0390625
minus_mv = -0.0390625

[[sensitivity]]
group = "equaliser"
shifted = "XMSN"
devices = ["XMSN"]
delta_mv = 5
nominal_mv = 0.0390625
plus_mv = 0.0390625
minus_mv = -0.0390625

[[sensitivity]]
group = "stage_pair"
shifted = "XMI1"
devices = ["XMI1", "XMI2"]
delta_mv = 5
nominal_mv = 0.0390625
plus_mv = -2.22656
minus_mv = 2.22656

[[sensitivity]]
group = "reset"
shifted = "XMRS1"
devices = ["XMRS1", "XMRS2"]
delta_mv = 5
nominal_mv = 0.0390625
plus_mv = 0.742188
minus_mv = -0.742187

[[sensitivity]]
group = "latch_p"
shifted = "XMXP1"
devices = ["XMXP1", "XMXP2"]
delta_mv = 5
nominal_mv = 0.0390625
plus_mv = 1.52344
minus_mv = -1.52344

[[sensitivity]]
group = "latch_n"
shifted = "XMXN1"
devices = ["XMXN1", "XMXN2"]
delta_mv = 5
nominal_mv = 0.0390625
plus_mv = 0.0390625
minus_mv = -0.0390625

[[sensitivity]]
group = "clocked"
shifted = "XMCKP"
devices = ["XMCKP"]
delta_mv = 5
nominal_mv = 0.0390625
plus_mv = 0.0390625
minus_mv = 0.0390625

[[sensitivity]]
group = "clocked"
shifted = "XMCKN"
devices = ["XMCKN"]
delta_mv = 5
nominal_mv = 0.0390625
plus_mv = -0.0390625
minus_mv = 0.0390625

[[sensitivity]]
group = "clocked"
shifted = "XMDP"
devices = ["XMDP"]
delta_mv = 5
nominal_mv = 0.0390625
plus_mv = -0.0390625
minus_mv = 0.0390625

[[sensitivity]]
group = "clocked"
shifted = "XMDN"
devices = ["XMDN"]
delta_mv = 5
nominal_mv = 0.0390625
plus_mv = 0.0390625
minus_mv = -0.0390625

[[sensitivity]]
group = "clocked"
shifted = "XMNP1"
devices = ["XMNP1"]
delta_mv = 5
nominal_mv = 0.0390625
plus_mv = -0.0390625
minus_mv = -0.0390625

[[sensitivity]]
group = "clocked"
shifted = "XMNP2"
devices = ["XMNP2"]
delta_mv = 5
nominal_mv = 0.0390625
plus_mv = 0.0390625
minus_mv = -0.0390625

[[sensitivity]]
group = "clocked"
shifted = "XMNN1"
devices = ["XMNN1"]
delta_mv = 5
nominal_mv = 0.0390625
plus_mv = 0.0390625
minus_mv = -0.0390625

[[sensitivity]]
group = "clocked"
shifted = "XMNN2"
devices = ["XMNN2"]
delta_mv = 5
nominal_mv = 0.0390625
plus_mv = 0.0390625
minus_mv = 0.0390625

[[sensitivity]]
group = "clocked"
shifted = "XMEP"
devices = ["XMEP"]
delta_mv = 5
nominal_mv = 0.0390625
plus_mv = 0.0390625
minus_mv = -0.0390625

[[sensitivity]]
group = "clocked"
shifted = "XMEN"
devices = ["XMEN"]
delta_mv = 5
nominal_mv = 0.0390625
plus_mv = 0.0390625
minus_mv = 0.0390625

[[sensitivity]]
group = "clocked"
shifted = "XMCT"
devices = ["XMCT"]
delta_mv = 5
nominal_mv = 0.0390625
plus_mv = 0.0390625
minus_mv = -0.0390625

[[sensitivity]]
group = "clocked"
shifted = "XMPR1"
devices = ["XMPR1", "XMPR2"]
delta_mv = 5
nominal_mv = 0.0390625
plus_mv = -0.0390625
minus_mv = 0.0390625

[[sensitivity]]
group = "clocked"
shifted = "XMLT"
devices = ["XMLT"]
delta_mv = 5
nominal_mv = 0.0390625
plus_mv = 0.0390625
minus_mv = -0.0390625
