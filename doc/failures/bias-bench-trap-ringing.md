# Probe currents kept ringing under trapezoidal integration

In the testbench the currents through the 0 V probes alternated by up to 1.7 % from one time point to the next and never decayed, so the settling time read as the end of the run. This is the undamped trapezoidal rule acting on the capacitive current of the consumer diode nodes. The bench sets xmu=0.4, which damps it without leaving trap.
