* ============================================================
* ibias.inc  Bench reference current, Norton form
* ============================================================
* The one model of IBIAS for every deck: 1 uA into node ibias with
* 100 MOhm to ground, as the bench's current reference would give it.

IIBIAS   0      ibias   1u
RIBIAS   ibias  0       100Meg
