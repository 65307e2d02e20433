# Wake-up at code 2 at every corner

Made by `signoff sim signoff/lna.toml wake --corner tt,ss_hot,ss_cold,ff_hot,ff_cold --at code=2 -j 2` on the extracted core, with lna_ctrl under d_cosim driving EN and CODE through the kit's buffers. This run used the controller without its reset synchroniser; rst_n is released at 40 ns and rx_en rises at 100 ns, so the synchroniser lets go before the request. The synchronised controller has not been run at code 2 outside CI. The printed figures follow.

```
wake tt code=2.0: idd_off=5.0004e-05, v_iref_off=0.40453, v_g1_off=1.0805e-07, v_g3_off=9.6362e-08, idd_on=0.006785, v_iref_on=0.40453, v_g1_on=0.86196, v_g3_on=0.31995, wake_supply_us=1.0298, wake_g3_us=0.4747, wake_us=1.0298, en_delay_ns=9.7344, code_delay_ns=9.6858, ready_us=1.7596, ready_margin_us=0.7201
wake ss_hot code=2.0: idd_off=5.0006e-05, v_iref_off=0.43683, v_g1_off=9.2183e-07, v_g3_off=3.0467e-07, idd_on=0.0060245, v_iref_on=0.43683, v_g1_on=0.90704, v_g3_on=0.32323, wake_supply_us=1.26, wake_g3_us=0.6427, wake_us=1.26, en_delay_ns=9.7874, code_delay_ns=9.7119, ready_us=1.7596, ready_margin_us=0.4899
wake ss_cold code=2.0: idd_off=5e-05, v_iref_off=0.46391, v_g1_off=6.2326e-09, v_g3_off=5.9236e-09, idd_on=0.0059667, v_iref_on=0.46391, v_g1_on=0.91651, v_g3_on=0.43203, wake_supply_us=1.1931, wake_g3_us=0.7282, wake_us=1.1931, en_delay_ns=9.7846, code_delay_ns=9.7121, ready_us=1.7596, ready_margin_us=0.5568
wake ff_hot code=2.0: idd_off=5.0201e-05, v_iref_off=0.34816, v_g1_off=5.0237e-06, v_g3_off=3.6353e-06, idd_on=0.0072387, v_iref_on=0.34816, v_g1_on=0.80378, v_g3_on=0.21607, wake_supply_us=0.9837, wake_g3_us=0.286, wake_us=0.9837, en_delay_ns=9.7077, code_delay_ns=9.6723, ready_us=1.7596, ready_margin_us=0.7662
wake ff_cold code=2.0: idd_off=5.0006e-05, v_iref_off=0.37654, v_g1_off=1.1033e-07, v_g3_off=1.9969e-07, idd_on=0.007273, v_iref_on=0.37654, v_g1_on=0.81939, v_g3_on=0.32763, wake_supply_us=0.865, wake_g3_us=0.3549, wake_us=0.865, en_delay_ns=9.7028, code_delay_ns=9.6707, ready_us=1.7596, ready_margin_us=0.885
row wakeup, met on the schematic: 1.26 us (at most 2) at ss_hot code=2.0; 5 values from 0.865 to 1.26
Not a sign-off. Schematic of sg13g2_buf_2, sg13g2_buf_1; runs in /tmp/lead/wake2all/spec
```
