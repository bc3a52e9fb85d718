gm_cell pd bench (tt)
.option sparse rshunt=1e12
.opt rshunt=1e3
.end
