Default-goal test failed under make test
========================================

The test of make's default goal passed when pytest ran alone, but failed
in the first clean-clone run pinned to two cores (run T2A of ``doc/run_log.rst``).
Under ``make test`` the dry run of make ended with a line ``make[1]:
Leaving directory``, not with the march command.

Cause
-----

The test ran ``make -n`` with the environment of the outer make, whose
MAKEFLAGS and MAKELEVEL turn on the directory messages of a sub-make.

Fix
---

The test runs make without MAKEFLAGS, MFLAGS, MAKELEVEL and MAKEOVERRIDES,
as a user would type it, and was checked both alone and under
``make unit``.
