.include integrators.inc
xspd speed vdd vss sg13g2_tiehi
.include second_absent.inc
