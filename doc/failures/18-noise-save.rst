No .noise output behind a save list
===================================

With a save list in force, .noise stored nothing.

The noise deck deletes the save list before the noise analysis.
