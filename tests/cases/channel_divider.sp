* Divider in place of the channel
.subckt package_channel a1 v a2 a1_far v_far a2_far gnd
Rvictim v v_far 50
Raggressor1 a1 a1_far 1
Raggressor2 a2 a2_far 1
.ends package_channel
