Whole pad checks reporting what was not there
=============================================

Two first cuts of the whole pad's own checks gave wrong answers. The connectivity check
reported PAD shorted to RFO on the drawn pad, and Magic's DRC run exited 0 and counted
no violation when the GDS file was missing.

Cause
-----

The connectivity check joined every via3 to the met3 under it and the met4 over it.
Over the bridge MIM a via3 stands on capm, the top plate, so the check ran the bottom
plate's met3 into the top plate's met4 through the capacitor. Magic opens an empty cell
when the file it is told to read is not there, and exits 0 when its script stops
partway.

Fix
---

``layout/pad_connect.py`` joins a via3 that lands on capm to capm and met4 only (cap2m
and via4 alike). ``layout/pad_drc.py`` requires the cell to come from the file, and
reads a style line, a total, rule lines whose counts add up to it and an end marker
before it trusts a count. ``tests/test_pad_drc.py`` and ``tests/test_pad_connect.py``
hold both.
