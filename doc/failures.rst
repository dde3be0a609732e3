===============================
SIBRO design failures and fixes
===============================

Each entry records a failure met while the design was built, its cause and its
fix. Figures name the bench and corner that showed them.

