* The cells of bench noise
* ctcore, extracted by Magic
.subckt ctcore A B
.ends
