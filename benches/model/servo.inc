* DC servo of the open filter, its control part (servo_dc.inc holds the elements)
* One operating point with bservo closing the loop, then its current is frozen in iservo.
op
let y_rest = v(yp) - v(yn)
let i_servo = i(vservo_i)
alter @iservo[dc] = i_servo
alter vservo dc = 0
echo "servo: $&i_servo A between int1's summing nodes, y at rest $&y_rest V"
if abs(y_rest) > 0.01
  echo "error: the DC servo left y at $&y_rest V"
  quit 1
end
