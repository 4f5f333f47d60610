git rev-list --before with a Unix time
======================================

The test of a run older than every commit expected no commit and got HEAD. git 2.47 reads
``--before=@0`` as no limit at all, although ``@1`` and any later time select nothing older, as they
should. The datasheet gives git the run's start as a UTC date (``2026-12-25 20:45:19 +0000``) and
also checks that the commit it gets back was committed no later than that.
