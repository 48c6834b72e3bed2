* The single-pole stand-in of integrator 1 with no gain for a negative input, whose output never steps down
.param standin_gain_down=0
