# Raw reader accepted empty and truncated files

spicelib's RawRead read an empty file and a file with a wrong variable count without complaint, so a bench whose raw file was cut off could have been judged on missing data. `ragsensewake/raw.py` now checks the header's variable and point counts against the data before it returns a vector, and raises on any mismatch. The tests write a garbled and a truncated raw file and expect both to fail.
