.param k_pg=3
.param k_pu=3
