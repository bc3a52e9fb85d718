gm_cell pd bench (tt)
.option temp=27
* an earlier run had .option rshunt=1e9
.option seed=1 sparse rshunt=1e12
.end
