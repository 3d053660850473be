* -----------------------------------------------------------------------------
* warm.ctl : bank start state from the last snapshot
* -----------------------------------------------------------------------------
* Needs turn, the degrees by which the tone at fs starts later than in the
* snapshot, at the same amplitude. The paths are alike and a quarter period
* apart, so a tone at fs started 90 deg later holds each bank at the value
* that the next bank held, and any start phase is a sum of the two. The mean
* of the banks stays at vxic, so that VX and the banks hold the charge of a
* cold start.

let along = cos(turn * pi / 180)
let across = sin(turn * pi / 180)
let warm1 = along * $held1 + across * $held2
let warm2 = along * $held2 + across * $held3
let warm3 = along * $held3 + across * $held4
let warm4 = along * $held4 + across * $held1
alterparam warm1 = $&warm1
alterparam warm2 = $&warm2
alterparam warm3 = $&warm3
alterparam warm4 = $&warm4
