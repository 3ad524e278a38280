# Rooms with a garbled row

## Source layout

| room | holds |
|---|---|
| `source_dir` | the source tree's folder |
| kit | kit descriptions |
| `main` | the command line |
