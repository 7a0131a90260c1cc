# Drains and ties near the follower's gate joins broke metal and tie rules

Several rules failed while the follower's gate joins were redrawn.

| Rule | Cause | Fix |
|---|---|---|
| M2.b | M15's drain and its dummy dropped on metal2 past the gate contact pads of the last fingers | the drains reach their gates without passing the gate contacts, now on metal1 jogs to the poly band |
| LVS, ga split | the riser from M15's drain had a via on its upper track only | every riser landing draws its own vias |
| M1.b | vias on drain strips sat 0.14 um from the gate join below | the via is set 0.1 um above the contact |
| M1.a | a metal1 jog at the end strip started half way up the gate join | the jog covers the join's whole height |
| M3.d | via2 and via3 stacks at riser ends left 0.09 um² of metal3 | each landing has a metal3 pad of 0.15 um² |
| LU.d | with no contacts on the bottom side of a 41 um guard ring, the n-well tie ran more than 6 um from a contact | small contact islands every 10 um or less along that side |
| Gat.e, Gat.b, Cnt.d | the poly band ended at the outer gates, so the contacts on the end strips stood on their own poly | the band runs to 0.2 um beyond the end strips |
