* The single-pole stand-in of integrator 2 with no gain for a positive input, whose output never steps up
.param standin_gain2=0
