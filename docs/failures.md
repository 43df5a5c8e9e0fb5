# liftring design failures

Each design failure met while building liftring: what failed, its cause, and the fix.
Newest last. Figures name the run that showed them.

