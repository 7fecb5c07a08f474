* Switch lines held in reset at code 16

.subckt reset_state p1 p1b p2 p2b q1 q1b q2 q2b rs rsb tr4 tr3 tr2 tr1 tr0 trb4 trb3 trb2 trb1 trb0 vdd vss

* input and output choppers open, reset on
xp1 p1 vdd vss sg13g2_tielo
xp1b p1b vdd vss sg13g2_tiehi
xp2 p2 vdd vss sg13g2_tielo
xp2b p2b vdd vss sg13g2_tiehi
xq1 q1 vdd vss sg13g2_tielo
xq1b q1b vdd vss sg13g2_tiehi
xq2 q2 vdd vss sg13g2_tielo
xq2b q2b vdd vss sg13g2_tiehi
xrs rs vdd vss sg13g2_tiehi
xrsb rsb vdd vss sg13g2_tielo

* trim code 16
xtr4 tr4 vdd vss sg13g2_tiehi
xtr3 tr3 vdd vss sg13g2_tielo
xtr2 tr2 vdd vss sg13g2_tielo
xtr1 tr1 vdd vss sg13g2_tielo
xtr0 tr0 vdd vss sg13g2_tielo
xtrb4 trb4 vdd vss sg13g2_tielo
xtrb3 trb3 vdd vss sg13g2_tiehi
xtrb2 trb2 vdd vss sg13g2_tiehi
xtrb1 trb1 vdd vss sg13g2_tiehi
xtrb0 trb0 vdd vss sg13g2_tiehi

.ends reset_state
