gm_cell pd bench (tt)
.option seed=1 sparse
.end
