## Map

| addr | name | access | reset | fields |
|---|---|---|---|---|
| 0x20..0x2D | TRIM_OVR_0..12 | rw | 16 | [4:0] |
