# wake-rx-400 with the locking-range target lowered to 8%, for the build of the
# no-dual-injection-factor fault. Against the committed target the patched sizer would
# draw five injector units. Against this one it draws four, so its sizes are those of
# the committed build.
block: wake-rx-400
kit: sky130

supplies:
  vddc: 1.0 V          # ring core
  vddo: 1.0 V          # output buffer

injection:
  frequency: 200 MHz
  amplitudes: [0.1 V, 0.2 V]   # peak on each input, both held

output:
  frequency: 400 MHz
  load: 35 fF          # mixer LO input, per line

reference_current: 5 uA
trim_bits: 3

targets:
  core_current_budget: 250 uA
  locking_range: 8 %

devices:
  nfet: nfet_01v8_lvt
  pfet: pfet_01v8_lvt
  pfet_minimum_length: 0.35 um
