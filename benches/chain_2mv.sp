Pohdem chain, 2 mV peak GFSK
.param amp=2m
.include build/stim/chain_2mv.spice
.include benches/chain_body.spice
.end
