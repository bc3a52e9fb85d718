gm_cell pd bench (tt)
.option sparse rshunt=1e12
.options temp=27
+ rshunt=1e3
.end
