*SPEF "IEEE 1481-1999"
*DESIGN "chain3"
*DATE "not recorded"
*VENDOR "rumble-couple"
*PROGRAM "rumble-couple"
*VERSION "0.1.0"
*DESIGN_FLOW "PIN_CAP NONE"
*DIVIDER /
*DELIMITER :
*BUS_DELIMITER [ ]
*T_UNIT 1 PS
*C_UNIT 1 FF
*R_UNIT 1 KOHM
*L_UNIT 1 HENRY

// n1: lumped RC, 2 kohm then 6 fF at s2's pin
*D_NET n1 6
*CONN
*I s1:Y O
*I s2:A I
*CAP
1 s2:A 6
*RES
1 s1:Y s2:A 2
*END

// n2: three pi sections, 3 kohm and 12 fF in all
*D_NET n2 12
*CONN
*I s2:Y O
*I s3:B I
*CAP
1 s2:Y 2
2 n2:1 4
3 n2:2 4
4 s3:B 2
*RES
1 s2:Y n2:1 1
2 n2:1 n2:2 1
3 n2:2 s3:B 1
*END

// n3: lumped C
*D_NET n3 1.5
*CONN
*I s3:Y O
*I end:A I
*CAP
1 n3:1 1.5
*RES
1 s3:Y n3:1 0
2 n3:1 end:A 0
*END
