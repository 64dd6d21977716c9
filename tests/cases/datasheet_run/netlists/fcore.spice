* fcore, extracted by Magic
.subckt fcore xin
.ends
