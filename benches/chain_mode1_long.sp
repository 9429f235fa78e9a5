Pohdem chain in mode 1, sixteen equal ones
.include build/stim/chain_mode1_long.spice

* judge bits 8 to 24: the sixteen ones and the zero after them, ahead of 2 guard bits
.csparam judged_first = 8
.csparam judged_last = 24

.include benches/chain_mode1_body.spice
.end
