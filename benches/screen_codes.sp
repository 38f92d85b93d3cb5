.param k_pg=2
.param k_pu=2
