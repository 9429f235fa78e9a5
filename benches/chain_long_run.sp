Pohdem chain, 2 mV peak GFSK with a run of ten equal bits
.param amp=2m
.include build/stim/chain_long_run.spice
.include benches/chain_body.spice
.end
