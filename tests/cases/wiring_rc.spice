* small extracted-style netlist with wiring resistance and capacitance
* Nets are split into pieces named as Magic names them (A__label0xn1).
.subckt wiring_rc A B S VSS
R1 A A__label0xn1 120
R2 A__label0xn1 A__label0xn2 80
R3 B B__label1xn1 150
R4 S S__label2xn1 60
C1 A VSS 1.5f
C2 A__label0xn1 B__label1xn1 0.4f
C3 A__label0xn2 S__label2xn1 2.5e-16
C4 A__label0xn1 A__label0xn2 3f
C5 B VSS 1.1f
C6 S__label2xn1 VSS 0.9f
C7 B__label1xn1 S 0.2f
.ends wiring_rc
