.. ----------------------------------------------------------------------------
.. design_failures.rst  design failures met, with cause and fix
.. ----------------------------------------------------------------------------

===============
Design failures
===============

Each note below records a design or bench that did not work when it was first
simulated, its cause and the fix taken. Notes are kept in the order met.

