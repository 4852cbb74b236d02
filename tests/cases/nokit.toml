# a made-up kit of hand-written cases

[models]
combined = "$PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice"

[library.nokit]
short = "nokit"
netlist = "nokit.cdl"
netlist_format = "cdl"
liberty = "nokit__{corner}.lib"
lef = "nokit.lef"

[cells]
base = ["pass"]

[[corner]]
name = "tt"
liberty = "tt_025C_1v80"
process = "tt"
vdd = 1.80
temp = 25
