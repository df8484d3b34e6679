// Written by hand with mid-scale trims (8) until `tsmodel trimtab --params model/params/tt.txt` regenerates it
// Pump trim of band b in bits [4b+3:4b]
localparam logic [63:0] TRIM_TABLE_RESET = 64'h8888_8888_8888_8888;
