# Inversion summary of configuration tt

This summary was written by `opvert cells configs/tt.toml --grid` at commit d6e0469 beside its full report. Each entry is the measured `WORST,INVERSION` of one arc edge at one supply (WORST is the worst-case temperature in C or `u` when not resolved, INVERSION is `none-` for slower cold, `none+` for slower hot, `flat`, or each peak `p` and trough `t` with its temperature). Where the prediction disagrees, its own result follows in brackets. The prediction agrees in 295 of 320 cases (92.2 %).

| cell | arc | edge | 1.20 V | 1.25 V | 1.30 V | 1.35 V | 1.40 V | 1.45 V | 1.50 V | 1.55 V | 1.60 V | 1.65 V | 1.70 V | 1.75 V | 1.80 V | 1.85 V | 1.90 V | 1.95 V |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| lpflow_inputiso1p_1 | A-X | rise | -40,none- | -40,none- | -40,none- | -40,none- | -40,none- | -40,none- | -40,none- | -40,none- | -40,none- | -40,none- | -40,none- | -40,none- | -40,none- | -40,none- | -40,none- | -40,none- |
| lpflow_inputiso1p_1 | A-X | fall | -40,none- | -40,none- | -40,none- | -40,none- | -40,none- | -40,none- | -40,none- | -40,none- | -40,none- | -40,none- | -40,none- | -40,none- | -40,none- | -40,none- | -40,none- (-40,t15.71) | -40,none- (125,t-4.96) |
| lpflow_inputiso1p_1 | SLEEP-X | rise | -40,none- | -40,none- | -40,none- | -40,none- | -40,none- | -40,none- | -40,none- | -40,none- | -40,none- | -40,none- | -40,none- | -40,none- | -40,none- | -40,none- | -40,none- | -40,none- |
| lpflow_inputiso1p_1 | SLEEP-X | fall | -40,none- | -40,none- | -40,none- | -40,none- | -40,none- | -40,none- | -40,none- | -40,none- | -40,none- | -40,none- | -40,none- | -40,none- | -40,none- | -40,none- | -40,none- | -40,none- (120.8,t4.749) |
| lpflow_isobufsrc_4 | A-X | rise | -40,none- | -40,none- | -40,none- | -40,none- | -40,none- | -40,none- | -40,none- | -40,none- | -40,none- | -40,none- | -40,none- | -40,none- | -40,none- | -40,none- | -40,none- | -40,none- |
| lpflow_isobufsrc_4 | A-X | fall | -40,none- | -40,none- | -40,none- | -40,none- | -40,none- | -40,none- | -40,none- | -40,none- | -40,none- | -40,none- | -40,none- | -40,none- | -40,none- | -40,none- | -40,none- | -40,none- (-40,t77.49) |
| lpflow_isobufsrc_4 | SLEEP-X | rise | -40,none- | -40,none- | -40,none- | -40,none- | -40,none- | -40,none- | -40,none- | -40,none- | -40,none- | -40,none- | -40,none- | -40,none- | -40,none- | -40,none- | -40,none- | -40,none- |
| lpflow_isobufsrc_4 | SLEEP-X | fall | 125,none+ | 125,none+ | 125,none+ | 125,none+ | 125,none+ | 125,none+ | 125,none+ | 125,none+ | 125,none+ | 125,none+ | 125,none+ | 125,none+ | 125,none+ | 125,none+ | 125,none+ | 125,none+ |
| lpflow_clkbufkapwr_8 | A-X | rise | -40,none- | -40,none- | -40,none- | -40,none- | -40,none- | -40,none- | -40,none- | -40,none- | -40,none- | -40,none- | -40,none- | -40,none- | -40,none- | -40,none- | -40,none- | -40,none- (-40,t49.42) |
| lpflow_clkbufkapwr_8 | A-X | fall | -40,none- | -40,none- | -40,none- | -40,none- | -40,none- | -40,none- | -40,none- | -40,none- | -40,none- | -40,none- | -40,none- | -40,none- | -40,none- | -40,none- | -40,none- | -40,none- (-40,t66.68) |
| lpflow_clkinvkapwr_2 | A-Y | rise | -40,none- | -40,none- | -40,none- | -40,none- | -40,none- | -40,none- | -40,none- | -40,none- | -40,none- | -40,none- | -40,none- | -40,none- | -40,none- | -40,none- | -40,none- | -40,none- |
| lpflow_clkinvkapwr_2 | A-Y | fall | 2.896,none- (89.93,p89.93) | 55.16,none+ | 125,none+ | 125,none+ | 125,none+ | 125,none+ | 125,none+ | 125,none+ | 125,none+ | 125,none+ | 125,none+ | 125,none+ | 125,none+ | 125,none+ | 125,none+ | 125,none+ |
| lpflow_inputiso0n_1 | A-X | rise | -40,none- | -40,none- | -40,none- | -40,none- | -40,none- | -40,none- | -40,none- | -40,none- | -40,none- | -40,none- | -40,none- | -40,none- | -40,none- | -40,none- | -40,none- | -40,none- |
| lpflow_inputiso0n_1 | A-X | fall | -40,none- | -40,none- | -40,none- | -40,none- | -40,none- | -40,none- | -40,none- | -40,none- | -40,none- | -40,none- | -40,none- | -40,none- | -40,none- | -40,none- (u,t13.82) | -40,none- (125,t-7.453) | -40,none- (125,none+) |
| lpflow_inputiso0n_1 | SLEEP_B-X | rise | -40,none- | -40,none- | -40,none- | -40,none- | -40,none- | -40,none- | -40,none- | -40,none- | -40,none- | -40,none- | -40,none- | -40,none- | -40,none- | -40,none- | -40,none- | -40,none- |
| lpflow_inputiso0n_1 | SLEEP_B-X | fall | -40,none- | -40,none- | -40,none- | -40,none- | -40,none- | -40,none- | -40,none- | -40,none- | -40,none- | -40,none- | -40,none- | -40,none- | -40,none- | -40,none- | -40,none- (u,t10.69) | -40,none- (125,t-9.844) |
| lpflow_inputisolatch_1 | D-Q | rise | -40,none- | -40,none- | -40,none- | -40,none- | -40,none- | -40,none- | -40,none- | -40,none- | -40,none- | -40,none- | -40,none- | -40,none- | -40,none- | 125,none+ (-40,none-) | 125,none+ (-40,t50.84) | 125,none+ (-40,t30.95) |
| lpflow_inputisolatch_1 | D-Q | fall | -40,none- | -40,none- | -40,none- | -40,none- | -40,none- | -40,none- | -40,none- | -40,none- | -40,none- | -40,none- | -40,none- | -40,none- | -40,none- | -40,none- | -40,none- | -40,none- |
| lpflow_inputisolatch_1 | SLEEP_B-Q | rise | -40,none- | -40,none- | -40,none- | -40,none- | -40,none- | -40,none- | -40,none- | -40,none- | -40,none- | -40,none- | -40,none- | -40,none- | -40,none- | u,t34.97 (-40,none-) | 125,none+ (-40,none-) | 125,none+ (-40,t51.94) |
| lpflow_inputisolatch_1 | SLEEP_B-Q | fall | -40,none- | -40,none- | -40,none- | -40,none- | -40,none- | -40,none- | -40,none- | -40,none- | -40,none- | -40,none- (-40,t43.4) | -40,none- (-40,t19.14) | -40,none- (125,t2.223) | -40,none- (125,t-11.27) | -40,none- (125,t-22.52) | -40,none- (125,none+) | -34.95,none- (125,none+) |
