# Rooms with one listed twice

## Source layout

| room | holds |
|---|---|
| `source_dir` | the source tree's folder |
| `kit` | kit descriptions |
| `kit` | kit descriptions again |
| `main` | the command line |
