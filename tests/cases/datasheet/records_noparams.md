# Model records

## THD against amplitude

| amplitude (mV peak, differential) | THD (%) |
|---|---|
| 2 | 0.0046 |
| 10 | 0.1128 |
| 100 | 5.1680 |
