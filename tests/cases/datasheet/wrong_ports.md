# CSA first cut

## Ports

| Pin | Direction | Description |
|---|---|---|
| in | inout | input |
| out | output | output |
