gm_cell pd bench (tt)
.option sparse rshunt=1e12
.option rshunt=1e9
.end
