* ----------------------------------------------------------------------------
* nominal.inc
* Nominal gm of the judge case
* ----------------------------------------------------------------------------
* Written for tests/test_yield.py; a round nominal puts the window at 2 to 8 pS.

.csparam gm_nominal = 4
