# Design failures

Each design failure met while building Ordith: what failed, its cause, its fix. Figures name the run that gave them.

