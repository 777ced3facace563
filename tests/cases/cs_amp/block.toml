# A toy block for the engine's tests (not a product): a resistor-loaded common-source stage.
[block]
name = "cs_amp"
title = "Common-source stage (toy)"
top = "cs_amp"
nominal = ["tt", 1.8, 27]
pins = [
  { name = "VDD", direction = "inout", use = "power" },
  { name = "VSS", direction = "inout", use = "ground" },
  { name = "IN", direction = "input", use = "signal" },
  { name = "OUT", direction = "output", use = "signal" },
]


[quantities]
current = "mA"
gain = "dB"
bandwidth = "GHz"

[alive]
idd = [1e-6, 1e-3]          # A, supply current at every operating point

[params]
vin = 0.85
cload = 20e-15
f_dc = 1e3

[benches.ac]
template = "ac.spice.j2"
sweep = "grid"
unit = "condition"
produces = ["current", "gain", "bandwidth"]

[benches.mc]
template = "mc.spice.j2"
sweep = "mc"
unit = "sample"
produces = ["current", "gain"]

[plans.full]
corners = ["tt", "ff", "ss"]
vdds = [1.62, 1.8, 1.98]
temps = [-40, 27, 125]
mc_samples = 20
mc_worst = 1
seed = 1

[plans.short]
corners = ["tt", "ss"]
vdds = [1.8]
temps = [27]
mc_samples = 10
mc_worst = 0
seed = 1

[rows]
current = { quantity = "current", reduce = "each", mc = true }
gain = { quantity = "gain", reduce = "each", mc = true }
bandwidth = { quantity = "bandwidth", reduce = "each", mc = false }
