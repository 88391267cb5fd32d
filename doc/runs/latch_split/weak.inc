* weakest cell: 1.3 mV/ps on the bitline, SAE at a 90 mV split
.param slope=1.3e9
.param split=0.09
