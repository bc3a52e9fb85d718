gm_cell pd bench (tt)
.option sparse rshunt=0
.end
