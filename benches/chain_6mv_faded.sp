Pohdem chain, 6 mV peak GFSK faded at 36 kHz
.param amp=6m
.include build/stim/chain_6mv_faded.spice
.include benches/chain_body.spice
.end
