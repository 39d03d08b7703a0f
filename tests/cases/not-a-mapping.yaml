# a list at the top level in place of a mapping of fields
- block: wake-rx-400
- kit: sky130
