# pnp arrays against the kit's model

Run pnp at commit 46f46f2: `make pnp`, the pnp bench on the extracted netlists at tt through signoff sim. The hand figure of a ratio is the drawn emitter area of the eight units over the one's, counted from the extracted devices, and of a delta-VBE n kT/q ln(ratio) at 27 C with n from the kit's model.

| Figure | Cell | Simulated | Hand | Deviation | Limit | Result |
|---|---|---|---|---|---|---|
| small_is_ratio | pnp_octet | 8 | 8 | +0.000% | 0.1% | met |
| small_delta_vbe_mv | pnp_octet | 56.128 | 55.29 | +1.516% | 3% | met |
| large_is_ratio | pnp_octet_large | 7.9998 | 8 | -0.003% | 0.1% | met |
| large_delta_vbe_mv | pnp_octet_large | 54.48 | 53.832 | +1.204% | 3% | met |
