## Map

| addr | name | access | reset | fields |
|---|---|---|---|---|
| 0x04 | TO_CAL | rw | five hundred | words |
