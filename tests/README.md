# tests

- cases/: test inputs that the project writes itself (none yet).
- fixtures/: files taken from elsewhere (none yet).
- faults/: deliberate test bugs, each a patch that a [[fault]] entry of the sign-off
  configuration applies to a copy of the project (the four faults of the specification
  come with the parts they test; listed in signoff/pending until then).

The project's tests are its benches, run by `signoff run signoff/liftring.toml` (`make test`).
