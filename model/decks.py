from model.spice import Deck

CARRIER_HZ = 915e6
THRESHOLD_V = 3e-3

# Noise below one frame (eight 1 ms bits) moves the trip point from frame to frame,
# as offset does, and is left to the offset budget.
NOISE_LOW_HZ = 125.0
NOISE_HIGH_HZ = 10e9

# 25 points a cycle read the step about 2% low at ss_hot (12 points gave 4.61 mV,
# 25 gave 4.82, 50 gave 4.90 and 100 gave 4.91), at half the CPU of 50. From 0.4 us
# the comparison settles on one time constant of about 0.5 us, which the bench fits
# and extrapolates.
POINTS_PER_CYCLE = 25
STEP_STOP_S = 0.9e-6


def _head(title, header, netlist, *includes):
    lines = "".join(f".include {path}\n" for path in includes)
    return f"""{title}
.include {header}
.include {netlist}
{lines}"""


WINDOW = """
* supply, reference and a steady window
Vdd vdd 0 {vdd}
Iref vdd iref 1u
Xbias vdd 0 iref vbp vbn vbdet vbgain vpark vcas vhold vhold1 bias_tree
Vthreshold vthr vbdet dc {threshold} ac 0
Ven en 0 {vdd}
Venb enb 0 0
Vdis dis 0 0
Vsmp smp 0 0
"""

# last gain stage, from the core benches' own source network
LAST_STAGE = """
Vcarrier source 0 dc 0 ac 1 sin(0 {drive*carrier} 915meg 0 0)
Xsource source rf last_stage
Xcore vdd 0 rf vbdet vthr vbn en enb dis smp q qb vpark vcas core
"""


# detector against replica, at the preamp's inputs
COMPARISON = "v(xcore.dp)-v(xcore.dn)-v(xcore.rp)+v(xcore.rn)"


def core_deck(header, netlist, core, last_stage):
    gate = core.probe("detector", "gate")
    source = core.probe("detector", "source")
    drain = core.probe("detector", "drainn")
    return Deck("core.sp", _head("model: core in a steady window, bias, gains and noise", header, netlist, last_stage)
                + f".param threshold={THRESHOLD_V} drive=0 carrier=0\n" + WINDOW + LAST_STAGE + f"""
.control
set num_threads=1

* detector and preamp noise, referred to the replica's input
alter Vthreshold acmag = 1
noise v(xcore.ap,xcore.an) Vthreshold dec 10 {NOISE_LOW_HZ} {NOISE_HIGH_HZ}
setplot noise1
wrdata noise_core.txt onoise_spectrum inoise_spectrum
alter Vthreshold acmag = 0

save v({gate}) v({source}) v({drain}) v(vbdet) v(xcore.dp) v(xcore.dn) v(xcore.rp) v(xcore.rn)
+ v(xcore.ap) v(xcore.an)

* pair bias
op
let gate = v({gate})
let source = v({source})
let drain = v({drain})
echo "figure gate $&gate"
echo "figure source $&source"
echo "figure drain $&drain"

* replica and preamp gains around the threshold
dc Vthreshold {THRESHOLD_V - 0.5e-3} {THRESHOLD_V + 0.5e-3} 0.5m
let comparison = {COMPARISON}
let output = v(xcore.ap)-v(xcore.an)
let replicagain = (comparison[0]-comparison[2])/1m
let preampgain = (output[2]-output[0])/(comparison[2]-comparison[0])
let quiet = comparison[1]
echo "figure replica_gain $&replicagain"
echo "figure preamp_gain $&preampgain"
echo "figure quiet $&quiet"

* RF gate per volt of the last stage
ac lin 1 {CARRIER_HZ} {CARRIER_HZ}
let gateac = mag(v({gate}))
echo "figure gate_per_volt $&gateac"

.endc
.end
""")


def pair_deck(header, devices, gate, source, drain, span):
    lines = "\n".join(f"Xpair{index} drain gate source 0 {device.tail}" for index, device in enumerate(devices))
    return Deck("pair.sp", f"""model: the detector's RF transistor alone at the pair's bias
.include {header}
Vgate gate 0 {gate}
Vsource source 0 {source}
Vdrain drain 0 {drain}
{lines}
.control
set num_threads=1
dc Vgate {gate - span} {gate + span} 0.25m
let current = -i(Vdrain)
wrdata pair.txt current
.endc
.end
""")


def step_deck(header, netlist, core, drive, last_stage):
    gate = core.probe("detector", "gate")
    period = 1 / CARRIER_HZ
    step = period / POINTS_PER_CYCLE
    return Deck("step.sp", _head("model: detector step of the core, carrier from a steady window", header, netlist, last_stage)
                + f".param threshold={THRESHOLD_V} drive={drive} carrier=1\n" + WINDOW + LAST_STAGE + f"""
.control
set num_threads=1
save v({gate}) v(xcore.dp) v(xcore.dn) v(xcore.rp) v(xcore.rn)
tran {step} {STEP_STOP_S} 0 {step}
let comparison = {COMPARISON}
let gate = v({gate})
wrdata step.txt comparison gate
.endc
.end
""")


def chain_deck(header, netlist, core, source_network):
    gate = core.probe("detector", "gate")
    return Deck("chain.sp", _head("model: RF chain gain and noise at the detector's gate", header, netlist)
                + f""".include {source_network}
Vdd vdd 0 {{vdd}}
Iref vdd iref 1u
Ven en 0 {{vdd}}
Venb enb 0 0
Vdis dis 0 0
Vsmp smp 0 0
Vthr vthr vbdet 3m

* -60 dBm available from the generator
Vemf emf 0 dc 0 ac 632.5u
Xsource emf rfin rf_source

Xbias vdd 0 iref vbp vbn vbdet vbgain vpark vcas vhold vhold1 bias_tree
Xin vdd 0 rfin rf1 en enb vbp dis vhold1 gin gin input_stage
Xg1 vdd 0 rf1 rf2 en enb vbgain dis vhold gain_stage
Xg2 vdd 0 rf2 rf3 en enb vbgain dis vhold gain_stage
Xg3 vdd 0 rf3 rf4 en enb vbgain dis vhold gain_stage_out
Xcore vdd 0 rf4 vbdet vthr vbn en enb dis smp q qb vpark vcas core
Cw_rf1 rf1 0 5f
Cw_rf2 rf2 0 5f
Cw_rf3 rf3 0 5f
Cw_rf4 rf4 0 10f

.control
set num_threads=1
noise v({gate}) Vemf lin 3 914meg 916meg
setplot noise1
wrdata noise_chain.txt onoise_spectrum

save v({gate})
ac lin 27 902meg 928meg
let gain = db(v({gate})/316.2e-6)
let gainmin = vecmin(gain)
echo "figure chain_gain_db $&gainmin"
.endc
.end
""")
