* column levels of the conversion bench: eight in seven equal steps, each end 5 mV inside the span
.param level_first=0.155 level_last=0.445
.csparam level_first={level_first}
.csparam level_last={level_last}
