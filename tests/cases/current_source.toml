# Written cases of the current-source driver, played back beside the transistor-level cell by
# `kuwirecalc playback --model current`. Their errors are reported and listed, and gate nothing.

# The output moves while the input is still mid-swing, so C(V) taken at the final input level is
# not the capacitance that the transient sees.
[[case]]
cell = "a221oi_2"
arc = "C1->Y negative_unate"
label = "C1 at 1.5 ns into 2 fF"
slew_ps = 1500
load_ff = 2
