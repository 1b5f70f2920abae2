* KITED driver check, 1k over 3k divider from 1 V
V1 in 0 DC 1
R1 in n 1k
R2 n 0 3k
.end
