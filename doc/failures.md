# Design failures

Each entry is a design failure met while building Rudnel, with its cause and the fix.
