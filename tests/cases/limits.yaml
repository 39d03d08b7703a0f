# Each row sets fields of the committed specification to a value at or just
# past a range limit. A row with "rejects" must fail naming that field, and a
# row without it must load.

- set: {supplies.vddc: 0.5 V}
- set: {supplies.vddc: 0.499 V}
  rejects: supplies.vddc
- set: {supplies.vddc: 1.2 V}
- set: {supplies.vddc: 1.201 V}
  rejects: supplies.vddc
- set: {supplies.vddc: 1.8 V}
  rejects: supplies.vddc

- set: {supplies.vddo: 0.5 V}
- set: {supplies.vddo: 0.499 V}
  rejects: supplies.vddo
- set: {supplies.vddo: 1.2 V}
- set: {supplies.vddo: 1.201 V}
  rejects: supplies.vddo
- set: {supplies.vddo: 1.8 V}
  rejects: supplies.vddo

- set: {injection.frequency: 0 Hz, output.frequency: 0 Hz}
  rejects: injection.frequency
- set: {injection.frequency: 1 GHz, output.frequency: 2 GHz}
- set: {injection.frequency: 1.001 GHz, output.frequency: 2.002 GHz}
  rejects: injection.frequency

- set: {output.frequency: 400.001 MHz}
  rejects: output.frequency
- set: {output.frequency: 399.999 MHz}
  rejects: output.frequency
- set: {output.frequency: 0.4 GHz}

- set: {injection.amplitudes: []}
  rejects: injection.amplitudes
- set: {injection.amplitudes: [0 V]}
  rejects: injection.amplitudes[0]
- set: {injection.amplitudes: [0.1 V, 1.0 V]}
- set: {injection.amplitudes: [0.1 V, 1.001 V]}
  rejects: injection.amplitudes[1]

- set: {output.load: 1 fF}
- set: {output.load: 0.999 fF}
  rejects: output.load
- set: {output.load: 1 pF}
- set: {output.load: 1.001 pF}
  rejects: output.load

- set: {reference_current: 1 uA}
- set: {reference_current: 0.999 uA}
  rejects: reference_current
- set: {reference_current: 100 uA}
- set: {reference_current: 100.1 uA}
  rejects: reference_current

- set: {trim_bits: 1}
- set: {trim_bits: 0}
  rejects: trim_bits
- set: {trim_bits: 6}
- set: {trim_bits: 7}
  rejects: trim_bits

- set: {targets.core_current_budget: 0 A}
  rejects: targets.core_current_budget
- set: {targets.core_current_budget: 10 mA}
- set: {targets.core_current_budget: 10.01 mA}
  rejects: targets.core_current_budget

- set: {targets.locking_range: 0 %}
  rejects: targets.locking_range
- set: {targets.locking_range: 100 %}
- set: {targets.locking_range: 100.1 %}
  rejects: targets.locking_range

- set: {devices.pfet_minimum_length: 0.35 um}
- set: {devices.pfet_minimum_length: 350 nm}
- set: {devices.pfet_minimum_length: 0.349 um}
  rejects: devices.pfet_minimum_length
- set: {devices.pfet_minimum_length: 2 um}
- set: {devices.pfet_minimum_length: 2.001 um}
  rejects: devices.pfet_minimum_length
