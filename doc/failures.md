# Design failures

No bench has run on the macro yet, so no design failure has been met.
