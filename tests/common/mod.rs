// ---------------------------------------------------------------------------
// mod.rs   helpers shared by the integration tests
// ---------------------------------------------------------------------------

use std::os::unix::fs::PermissionsExt;
use std::path::Path;

use sunode::sim::Pool;
use sunode::spec::Spec;

/// A pool whose ngspice answers its version and then prints nothing.
pub fn silent_pool(folder: &Path, spec: &Spec) -> Pool {
    let bin = folder.join("bin");
    std::fs::create_dir_all(&bin).unwrap();
    let program = bin.join("ngspice");
    std::fs::write(
        &program,
        "#!/bin/sh\nif [ \"$1\" = \"-v\" ]; then echo \"ngspice-45 silent\"; fi\nexit 0\n",
    )
    .unwrap();
    std::fs::set_permissions(&program, std::fs::Permissions::from_mode(0o755)).unwrap();
    Pool::with_search_path(
        &folder.join("sim"),
        1,
        &spec.models().unwrap(),
        &spec.corner[0].process,
        bin.as_os_str(),
    )
    .unwrap()
}
