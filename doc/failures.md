# Design failures

Each failure met while designing texfill, with its cause and the fix. Figures are from schematic runs (transistors, estimated wire loads) unless a line says otherwise.

## Timing generator

- The first count of 0 after reset opened a fill-in window and swapped the chop phase at once. The count is reset to 0, and the window logic keyed on `count == 0`. We added a register that marks a real wrap of the counter, and the window and the phase swap now key on it.
- ngspice's d_cosim gives the first node of each vector the highest bit, so the first plumbing run drove `chop_en` from the clock pin. The wrappers now list their bits from the top.

## Output stage and bias

- gm of the output device was 259 uS at ff_hot with 18 uA, under the 280 uS that the output pole needs. At L = 1 um and 0.125 uA/um the device runs at gm/Id near 14 at ff_hot, and widening it barely helped. The stage now runs 20 units of 1 uA (288 uS at ff_hot), 2 uA over the plan's budget.
- The bias start-up never released: its sense node rested at 630 mV, so the kick device stayed on and the core sat at 1.16 uA. The device that pulls the sense node down was made stronger (10/0.5).
- A 0.42/40 start-up pull-up had no model, because the kit's pfet_01v8 bins stop at L = 20 um. Two 0.42/20 devices in series replace it.
- After a 1 us supply ramp at ss_cold, the current read through a 0 V source rang between 0.5 and 0.86 uA while the devices carried 0.68 uA. This is trapezoidal ringing of the solver, and the start-up bench now uses gear integration.
- The references spread from 0.68 uA (ss_cold) to 1.31 uA (ff_hot), because a weak-inversion beta multiplier follows T/R and both move the same way at those corners. Every consumer scales with it. A CTAT correction was not added in this cut.
