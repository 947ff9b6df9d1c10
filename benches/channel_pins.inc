* ============================================================================
* channel_pins.inc  channel instance with its output pins loaded
* ============================================================================
* Each output pin carries the 5 fF of a next logic stage.

xch vdda vddd 0 vref_pin vin clk rst pd shift
+   d9 d8 d7 d6 d5 d4 d3 d2 d1 d0 shifted valid ready channel

cd9 d9 0 5f
cd8 d8 0 5f
cd7 d7 0 5f
cd6 d6 0 5f
cd5 d5 0 5f
cd4 d4 0 5f
cd3 d3 0 5f
cd2 d2 0 5f
cd1 d1 0 5f
cd0 d0 0 5f
csh shifted 0 5f
cva valid 0 5f
crd ready 0 5f
