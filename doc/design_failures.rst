Design failures
===============

Each failure met while designing pintherm, with its cause and the fix that the design now carries.

