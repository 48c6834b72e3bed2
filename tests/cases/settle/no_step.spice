* The single-pole stand-in of integrator 1 with no gain for a positive input, whose output never steps up
.param standin_gain=0
