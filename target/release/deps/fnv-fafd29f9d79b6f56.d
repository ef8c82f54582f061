/work/wt-mon/target/release/deps/fnv-fafd29f9d79b6f56.d: /root/.cargo/registry/src/index.crates.io-1949cf8c6b5b557f/fnv-1.0.7/lib.rs

/work/wt-mon/target/release/deps/libfnv-fafd29f9d79b6f56.rlib: /root/.cargo/registry/src/index.crates.io-1949cf8c6b5b557f/fnv-1.0.7/lib.rs

/work/wt-mon/target/release/deps/libfnv-fafd29f9d79b6f56.rmeta: /root/.cargo/registry/src/index.crates.io-1949cf8c6b5b557f/fnv-1.0.7/lib.rs

/root/.cargo/registry/src/index.crates.io-1949cf8c6b5b557f/fnv-1.0.7/lib.rs:
