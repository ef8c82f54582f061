/work/wt-mon/target/release/deps/strsim-7eb710ccaee9d51a.d: /root/.cargo/registry/src/index.crates.io-1949cf8c6b5b557f/strsim-0.9.3/src/lib.rs

/work/wt-mon/target/release/deps/libstrsim-7eb710ccaee9d51a.rlib: /root/.cargo/registry/src/index.crates.io-1949cf8c6b5b557f/strsim-0.9.3/src/lib.rs

/work/wt-mon/target/release/deps/libstrsim-7eb710ccaee9d51a.rmeta: /root/.cargo/registry/src/index.crates.io-1949cf8c6b5b557f/strsim-0.9.3/src/lib.rs

/root/.cargo/registry/src/index.crates.io-1949cf8c6b5b557f/strsim-0.9.3/src/lib.rs:
