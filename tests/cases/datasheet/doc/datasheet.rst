==============
toy datasheet
==============

.. begin generated: corners
.. end generated: corners

.. begin generated: characteristics
old text
.. end generated: characteristics

.. begin generated: mismatch
.. end generated: mismatch

.. begin generated: curves
.. end generated: curves

.. begin generated: layout
.. end generated: layout

.. begin generated: pending
.. end generated: pending
