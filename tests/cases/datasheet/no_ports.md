# CSA first cut

The ports are described elsewhere.

## Layout

No table here.
