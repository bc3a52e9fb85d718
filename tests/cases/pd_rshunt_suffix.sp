gm_cell pd bench (tt)
.option sparse rshunt=1T
.end
