* strongest cell: 4.1 mV/ps on the bitline, SAE at a 150 mV split
.param slope=4.1e9
.param split=0.15
