## sampler

| Crossing | stress_v | fit_err_lsb | ron_min_ohm | ron_max_ohm | ron_ratio |
|---|---|---|---|---|---|
| ss_hot | 1.86 | 0.0056 | 163 | 187 | 1.147 |
| ff_cold | 2.106 | 0.0037 | 72 | 76 | 1.056 |

## comparator

| Crossing | noise_lsb | t_resolve_ns | energy_fj |
|---|---|---|---|
| ss_hot | 0.36 | 18.1 | 301 |
| ff_cold | missing | 10.9 | 905 |

## offset

| Crossing | offset_mv |
|---|---|
| ss_hot | -0.125 |
| ff_cold | -0.125 |
