Pohdem chain, 2 mV peak GFSK with IF noise
.param amp=2m noise_on=1
.include build/stim/chain_2mv.spice
.include build/stim/chain_noise.spice
.include benches/chain_body.spice

* IF noise as a current into IF_IN, which through the 1 kohm source is a series voltage of
* i * 1 kohm. It is off in the settling pieces, which run with modulate at 0.
bnoise 0 IF_IN I = {noise_on * modulate} * v(ifnoise) / 1e3
.end
