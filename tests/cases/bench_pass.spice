* inputs that charge a capacitor through a transmission gate, so the charge comes from the
* input's driver: 60f behind A and 30f behind B. cc_bare_1 is the same without the
* capacitors. An ideal buffer copies each gate's far side to its output, so the loads draw
* nothing through the inputs.
.subckt cc_pass_1 X Y A B VDD VSS
xbare X Y A B VDD VSS na nb gates
CA na VSS 60f
CB nb VSS 30f
.ends cc_pass_1

.subckt cc_bare_1 X Y A B VDD VSS
xbare X Y A B VDD VSS na nb gates
.ends cc_bare_1

.subckt gates X Y A B VDD VSS na nb
XNA A VDD na VSS sg13_lv_nmos w=1u l=0.13u
XPA A VSS na VDD sg13_lv_pmos w=1u l=0.13u
EX X VSS na VSS 1
XNB B VDD nb VSS sg13_lv_nmos w=1u l=0.13u
XPB B VSS nb VDD sg13_lv_pmos w=1u l=0.13u
EY Y VSS nb VSS 1
.ends gates
