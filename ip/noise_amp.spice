* noise_amp
.subckt noise_amp vdd vss ib rst np nn ap an
xcore vdd vss ib rst ap an inp inn cms pre noise_amp_core
xnetwork vdd vss rst np nn ap an inp inn cms pre noise_amp_network
.ends
