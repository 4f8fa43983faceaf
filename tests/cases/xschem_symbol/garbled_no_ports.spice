* lp1m with no ports
.subckt lp1m
.ends lp1m
