# Listed Misses

A test case that fails stays in the tests and is listed here. A listed miss does not fail CI. A weakness found by reasoning is listed with the case that would show it.

## 1. Failing Cases

No test case of the project fails at commit e28c977 (`make test`).

## 2. Weaknesses Without a Failing Case

The weaknesses below are known and have no case that fails yet.

| Part | Weakness | Case that would show it |
|---|---|---|
| `pair` | Both shorted dummies sit on `DA`, so `DA` carries a few fF more junction and gate capacitance than `DB`. The DC bench cannot see it. | an AC bench that drives `DA` and `DB` from equal sources and compares their admittance at 1 MHz; it is not written, because no row of the specification judges it |
| `pair` | The OTA's highest current density (1 uA/um) is a planning bound until the sizing exists. | the gm/ID sizing of step 6 reports the density of every device against 1 uA/um |
