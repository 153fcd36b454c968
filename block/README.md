# block

The bus-port block will stand here: its structural Verilog, the OpenROAD flow, the Magic GDS script and the pin access report. None of it is written yet (signoff/pending, plan:block rows).
