# wake-rx-400 on two trim bits with a budget of 251 uA and a 10% range target. The sizer's
# own budget check, at code 0 of the centred DAC, keeps the laid-out current at the locking
# code well below any budget that it accepts, so the test writes that current just above it.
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
trim_bits: 2

targets:
  core_current_budget: 251 uA
  locking_range: 10 %

devices:
  nfet: nfet_01v8_lvt
  pfet: pfet_01v8_lvt
  pfet_minimum_length: 0.35 um
