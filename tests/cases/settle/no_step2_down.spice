* The single-pole stand-in of integrator 2 with no gain for a negative input, whose output never steps down
.param standin_gain2_down=0
