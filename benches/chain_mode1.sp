Pohdem chain in mode 1, from silence with its logic
.include build/stim/chain_mode1.spice

* judge the data bits, 8 to 15, of the 8-bit preamble, 8 data bits and 2 guard bits
.csparam judged_first = 8
.csparam judged_last = 15

.include benches/chain_mode1_body.spice
.end
