# Fixed copy of spec/lna24.toml as it stood when the base divider was added,
# with the bias of the stack-current loop and its second stage drawn as six
# copies of a 4 um unit.
# The spec reader's tests edit this copy, so a move of the design point
# leaves them alone.
# ---------------------------------------------------------------------------
# lna24.toml: design variables and design point of lna24
# ---------------------------------------------------------------------------
kit  = "ihp-sg13g2"
cell = "lna24"

# ---------------------------------------------------------------------------
# Design variables
# ---------------------------------------------------------------------------
# Each variable gives its range, its step and the hand seed value, and either
# names the size of the design point that it sets (point) or is an input of
# the hand sizing (seed_input). A point DEV.size is that size of DEV, and a
# point COPY.w/UNIT.w draws the MOS device COPY as that many copies of UNIT,
# with the width and fingers of UNIT times the ratio and the length of UNIT.
# The design point's value must lie in the range and on the grid.
#
# rb_ohm, turns_ratio and stack_current_ua are inputs of the hand sizing and
# drive no device yet. The drawn transformer gives T = 1.19, not the seed.
[variables]
rb_ohm               = {min = 50,   max = 150,  step = 1,    seed = 75,  unit = "ohm", about = "resistance at e that the L-match boosts 50 ohm to", seed_input = true}
turns_ratio          = {min = 1.0,  max = 2.0,  step = 0.05, seed = 1.3, about = "voltage ratio T from primary to secondary", seed_input = true}
stack_current_ua     = {min = 40,   max = 200,  step = 5,    seed = 90,  unit = "uA",  about = "current of Q1 and M1", seed_input = true}
nx                   = {min = 2,    max = 10,   step = 2,    seed = 6,   about = "emitters of Q1, even", point = "Q1.nx"}
m1_width_um          = {min = 5,    max = 40,   step = 1,    seed = 30,  unit = "um",  about = "width of M1", point = "M1.w"}
m1_length_um         = {min = 0.13, max = 1,    step = 0.01, seed = 0.35, unit = "um", about = "length of M1", point = "M1.l"}
output_ratio         = {min = 2,    max = 8,    step = 1,    seed = 3,   about = "second-stage PMOS of the error amplifier over its load", point = "MA6.w/MA4.w"}
pulldown_width_um    = {min = 0.3,  max = 5,    step = 0.1,  seed = 0.5, unit = "um",  about = "width of the vbn pull-down", point = "MEN.w"}
pullup_width_um      = {min = 0.3,  max = 5,    step = 0.1,  seed = 0.5, unit = "um",  about = "width of the g pull-up", point = "MPU.w"}

# ---------------------------------------------------------------------------
# Transformer
# ---------------------------------------------------------------------------
# Interwound square spiral on TopMetal2. k and Q are stated, not solved.
[transformer]
outer_um        = 350
width_um        = 8
space_um        = 2.5
turns_primary   = 2
turns_secondary = 4
k               = 0.7
k_source        = "High Performance Building Blocks for SAW-Less Transceivers, Chapter 3, section 3.2 (about 0.7 for a coplanar transformer) and Chapter 4, section 4.8 (close to 0.8 for an interleaved one)"
q_primary       = 8
q_secondary     = 10
q_frequency_hz  = 2.44e9
q_source        = "stated at the high-end TopMetal2 sheet resistance, below the Q of each winding's DC resistance"

# ---------------------------------------------------------------------------
# Design point
# ---------------------------------------------------------------------------
# Hand values, started from the budget of the block's architecture
# (section 1.4) and moved by schematic runs at tt, ss and ff until every
# binding row was met there. Lengths in um.
[point]
origin = "hand values"

[point.core]
CIN  = {w = 36,   l = 36}
Q1   = {nx = 6}
CB   = {w = 8,    l = 8}
CBG  = {w = 15,   l = 15}
RB   = {w = 0.5,  l = 20,   b = 0}
RDQ  = {w = 0.5,  l = 16,   b = 0}
M1   = {w = 16,   l = 0.13, ng = 8}
CSP  = {w = 36,   l = 36}
RSP1 = {w = 2,    l = 3.43, b = 0}
RSP2 = {w = 2,    l = 2.57, b = 0}
RSEN = {w = 0.5,  l = 40,   b = 0}
CG   = {w = 8,    l = 8}
RFB  = {w = 0.5,  l = 90,   b = 0}

[point.bias]
MIP  = {w = 1,    l = 0.13, ng = 1}
MIN  = {w = 0.3,  l = 1,    ng = 1}
MIN2 = {w = 0.3,  l = 1,    ng = 1}
MP1  = {w = 20,   l = 1,    ng = 4}
RREF = {w = 0.5,  l = 80,   b = 0}
MP2  = {w = 160,  l = 1,    ng = 32}
MN1  = {w = 4,    l = 4,    ng = 1}
MN2  = {w = 4,    l = 4,    ng = 1}
MA1A = {w = 1,    l = 10,   ng = 1}
MA1B = {w = 1,    l = 10,   ng = 1}
MA2A = {w = 1,    l = 10,   ng = 1}
MA2B = {w = 1,    l = 10,   ng = 1}
MA3  = {w = 20,   l = 2,    ng = 4}
MA4  = {w = 4,    l = 2,    ng = 1}
MA5  = {w = 4,    l = 4,    ng = 1}
MA6  = {w = 24,   l = 2,    ng = 6}
MA7  = {w = 4,    l = 4,    ng = 1}
RZ   = {w = 0.5,  l = 80,   b = 0}
CC   = {w = 36,   l = 36}
CDEC = {w = 25,   l = 25}
MS1  = {w = 0.3,  l = 10,   ng = 1}
MS2  = {w = 8,    l = 4,    ng = 2}
MS3  = {w = 1,    l = 0.5,  ng = 1}
MS4  = {w = 0.5,  l = 0.13, ng = 1}
MFT  = {w = 2,    l = 1,    ng = 1}
MSR  = {w = 2,    l = 0.5,  ng = 1}
MSP  = {w = 2,    l = 0.5,  ng = 1}
MSH  = {w = 2,    l = 0.5,  ng = 1}
MC1  = {w = 0.5,  l = 0.13, ng = 1}
MC2  = {w = 0.5,  l = 0.13, ng = 1}
MC3  = {w = 0.5,  l = 0.13, ng = 1}
MSO  = {w = 1,    l = 0.13, ng = 1}
MEN  = {w = 0.5,  l = 0.13, ng = 1}
MPU  = {w = 0.5,  l = 0.13, ng = 1}
