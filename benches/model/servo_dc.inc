* DC servo of the open filter, its netlist part (servo.inc is the control part)
* Only R_fb holds the open filter's DC, so an offset of a few mV at int1 (OTA1, a DAC1 unit's
* mismatch) moves y by R_fb/R_in1 times as much, hundreds of mV. bservo feeds y back as a current
* from int1's positive summing node into its negative one, which lowers y by 2.7 MOhm times the
* current (measured at tt). Its 0.1 S slope makes a loop gain near 3e5, so y rests within
* microvolts of zero. The current stops at 2 uA, which moves a summing node by 10 mV at most, so
* the operating point can't settle where a servo pulls OTA1's inputs off. The control script then
* holds the current in iservo and turns bservo off, so every analysis after it sees a plain DC
* current source, which carries no signal and no noise.
vservo servo_on 0 1
bservo xcells.xint1.sp servo_i i = v(servo_on)*2u*tanh(5e4*v(yp, yn))
vservo_i servo_i xcells.xint1.sn 0
iservo xcells.xint1.sp xcells.xint1.sn dc 0
