* noise_amp
.subckt noise_amp vdd vss ib rst mute np nn ap an
xcore vdd vss ib rst mute outp outn inp inn cms pre noise_amp_core
xnetwork vdd vss rst mute np nn outp outn ap an inp inn cms pre noise_amp_network
.ends
