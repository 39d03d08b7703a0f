# wake-rx-400 with a locking-range target just past the sizer's band limit of 42%, which
# the build refuses at 200 mV as well as at 100 mV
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
  locking_range: 42.1 %

devices:
  nfet: nfet_01v8_lvt
  pfet: pfet_01v8_lvt
  pfet_minimum_length: 0.35 um
