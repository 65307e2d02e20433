# Wake-up at code 5

Code 5 is the lowest best code of any process corner's trim and mismatch sample on the
re-centred DAC (runs/model_samples.log, runs/trim_ss_27c_extracted.log). Made by `signoff
sim signoff/lna.toml wake --corner tt --at code=5 --out build/signoff/wake_code5` on the
extracted core, with lna_ctrl under d_cosim driving EN and CODE through the kit's buffers.
The other corners run in `signoff run signoff/lna.toml` as row wakeup_lowest_code, whose
table is copied in runs/signoff_lna_extracted.md. The printed figures follow.

```
wake tt code=5.0: idd_off=5.0004e-05, v_iref_off=0.40453, v_g1_off=1.0796e-07, v_g3_off=9.6361e-08, idd_on=0.0067653, v_iref_on=0.40453, v_g1_on=0.86196, v_g3_on=0.32027, wake_supply_us=1.0305, wake_g3_us=0.3371, wake_us=1.0305, en_delay_ns=9.7345, code_delay_ns=9.6858, ready_us=1.7596, ready_margin_us=0.7194
row wakeup, met on the schematic: 1.0305 us (at most 2) at tt code=5.0
row wakeup_lowest_code, met on the schematic: 1.0305 us (at most 2) at tt code=5.0
Not a sign-off. Schematic of sg13g2_buf_2, sg13g2_buf_1; runs in build/signoff/wake_code5/spec
```
